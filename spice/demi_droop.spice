* demi-droop top level

.include ddr_core.spice
.include ddr_ctrl.spice

.subckt demi_droop vin vss vout vref pd trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0

xcore vin vss vout vref pd trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref a b
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d ddr_core

xcontrol vin vss ck_ref a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d ddr_ctrl
.ends demi_droop
