demi-droop load release, 8 to 1 mA in 0.5 us

* The preset is the 8 mA rest code of each corner, so the loop rests at 8 mA well before the
* release and the overshoot counts from rest, not from the recovery of a ramp after the wake.
.param preset_code={vdd < 1.71 ? 105 : vdd > 1.89 ? 28 : 47} pd_release=20n supply_ripple=0
.include loop_fixture.spice

* VOUT starts at 1.40 V, 8 mA from wake, then the release
.ic v(vout)=1.40
iload vout 0 pwl(0 0 20n 0 70n 8m 1u 8m 1.5u 1m)

.tran 50p 6u

.control
save vout
run
let edge_at = 1u
let before_from = 0.9u
let final_from = 5u
let final_to = 6u
let band_share = 0.02
source benches/measure/load_edge.ctl
echo "overshoot_v = $&overshoot_v"
echo "settle_us = $&settle_us"
.endc
.end
