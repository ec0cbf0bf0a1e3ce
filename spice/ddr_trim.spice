* demi-droop ring trim codes

* mid code until the vcopair search at tt, 27 C sets them
.param trim_ref_code=8 trim_out_code=8
