load edge figures with no VOUT node, which must fail

vwave vsense 0 pwl(0 1.40 1.0u 1.40 1.1u 1.25 2.2u 1.41 6u 1.41)
rwave vsense 0 1k

.tran 1n 6u

.control
run
let edge_at = 1u
let before_from = 0.9u
let final_from = 5u
let final_to = 6u
let band_share = 0.02
source benches/measure/load_edge.ctl
echo "droop_v = $&droop_v"
.endc
.end
