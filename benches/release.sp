demi-droop load release, 8 to 1 mA in 0.5 us

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load, ramped in after wake, then the release
iload vout 0 pwl(0 0 0.05u 0 0.85u 8m 1u 8m 1.5u 1m)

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
