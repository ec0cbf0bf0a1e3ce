demi-droop quiescent current at 1 mA

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load, ramped in after wake
iload vout 0 pwl(0 0 0.1u 0 0.4u 1m)

.tran 50p 6u

.control
save vout i(vsupply)
run
meas tran supply_current avg i(vsupply) from=4u to=6u
let iq_ua = 1e6 * (-supply_current - 1m)
echo "iq_ua = $&iq_ua"
.endc
.end
