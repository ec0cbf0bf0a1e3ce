* demi-droop analog core

.subckt ddr_core vin vss vout vref pd trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref a b
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d

* sense path
xdivider vref vout pdb div_ref div_out vss ddr_divider_pair
xconverter vin vss pd pdb div_ref div_out i_ref i_out ddr_vi_pair
xrings vin vss pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* beat samplers
xsample_a tap0 ck_ref a vin vss ddr_dff
xsample_b tap2 ck_ref b vin vss ddr_dff

* power stage
xarray vin vss vout pd en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0
+ en_b3 en_b2 en_b1 en_b0 en_d ddr_array
xcout vout vss ddr_cout
.ends ddr_core
