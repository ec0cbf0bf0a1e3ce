demi-droop power-down input current

.param preset_code=4 pd_release=1 supply_ripple=0
.include ../spice/ddr_core.spice
.include ../spice/ddr_ctrl_cells.spice
.include pin_fixture.spice

* VOUT held at 0 V
vout_hold vout_source 0 0
rout_hold vout_source vout 10

* core and the controller as kit cells, held in reset by pd
xcore vin 0 vout vref pd trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref a b
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d ddr_core
xcontrol vin 0 ck_ref a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d ddr_ctrl_cells

.option klu
.tran 10n 1u

.control
save i(vsupply)
run
meas tran supply_current avg i(vsupply) from=0.5u to=1u
let iin_ua = -1e6 * supply_current
echo "iin_ua = $&iin_ua"
.endc
.end
