step events with (A, B) held after the edge, which must fail

vbeat_a beat_a 0 pwl(0 0 0.95u 0 0.9501u 1.8 3u 1.8)
vbeat_b beat_b 0 1.8
vcode code 0 pwl(0 5 1.0511u 5 1.0512u 6 3u 6)
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.12u 1.25 1.3u 1.40 3u 1.40)
rbeat_a beat_a 0 1k
rbeat_b beat_b 0 1k
rcode code 0 1k
rwave vout 0 1k

.tran 0.1n 3u

.control
run
let ramp_at = 1u
let events_to = 1.6u
let level = 0.9
let beat_a = v(beat_a)
let beat_b = v(beat_b)
let array_code = v(code)
source benches/measure/step_events.ctl
echo "first_change_ns = $&first_change_ns"
.endc
.end
