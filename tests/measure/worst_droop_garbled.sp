worst droop with no running worst, which must fail

vwave vout 0 pwl(0 1.40 1.0u 1.40 1.1u 1.25 1.3u 1.40 3u 1.40)
rwave vout 0 1k

.tran 1n 3u

.control
let ramp_at = 1u
let ramp_end = 1.2u
let before_from = 0.9u
let latest = 1.6u
stop when time > $&ramp_at
run
source benches/measure/droop_stop.ctl
source benches/measure/worst_droop.ctl
echo "droop_v = $&worst_droop"
.endc
.end
