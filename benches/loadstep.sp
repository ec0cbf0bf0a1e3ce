demi-droop load step, 1 to 8 mA in 0.5 us

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load, ramped in after wake, then the step
iload vout 0 pwl(0 0 0.1u 0 0.4u 1m 1u 1m 1.5u 8m)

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
echo "droop_v = $&droop_v"
echo "settle_us = $&settle_us"
.endc
.end
