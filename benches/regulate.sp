demi-droop regulation at 5 mA

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load, ramped in after wake
iload vout 0 pwl(0 0 0.1u 0 1.1u 5m)

.tran 50p 6u

.control
save vout
run
meas tran vout_mean_v avg v(vout) from=4u to=6u
meas tran ripple_pp_v pp v(vout) from=4u to=6u
.endc
.end
