window mean, ripple and extremes with no VOUT node, which must fail

vwave vsense 0 pwl(0 1.40 3u 1.41 5u 1.41 6u 1.41)
rwave vsense 0 1k

.tran 1n 6u

.control
run
let window_from = 3u
let window_to = 5u
source benches/measure/window.ctl
echo "vout_mean_v = $&vout_mean_v"
.endc
.end
