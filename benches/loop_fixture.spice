* demi-droop loop fixture

.include ../spice/demi_droop.spice
.include pin_fixture.spice

xdut vin 0 vout vref pd trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0
+ preset6 preset5 preset4 preset3 preset2 preset1 preset0 demi_droop
