band entry with no VOUT node, which must fail

vwave vsense 0 pwl(0 1.90 0.3u 1.90 2u 1.40 6u 1.40)
rwave vsense 0 1k

.tran 1n 6u

.control
run
let edge_at = 0.3u
let target_v = 1.40
let band_share = 0.03
source benches/measure/band_entry.ctl
echo "wake_us = $&entry_us"
.endc
.end
