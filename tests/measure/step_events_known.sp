step events with B changing first and the code moving up

* A toggles and the code moves before the edge at 1 us, which must not count. After it B rises
* at 37.2 ns, A falls at 45 ns, the code moves from 6 to 7 units at 51.2 ns and VOUT bottoms
* out at 120 ns. A deeper dip after events_to must not count either.
vbeat_a beat_a 0 pwl(0 0 0.95u 0 0.9501u 1.8 1.045u 1.8 1.0451u 0 3u 0)
vbeat_b beat_b 0 pwl(0 0 1.0371u 0 1.0372u 1.8 3u 1.8)
vcode code 0 pwl(0 5 0.97u 5 0.9701u 6 1.0511u 6 1.0512u 7 3u 7)
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.12u 1.25 1.3u 1.40 1.9u 1.40 2.0u 1.00 2.1u 1.40 3u 1.40)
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

if abs(first_change_ns - 37.2) lt 0.3
  echo "check first change = pass"
else
  echo "check first change = fail $&first_change_ns"
end
if abs(first_move_ns - 51.2) lt 0.3
  echo "check first move = pass"
else
  echo "check first move = fail $&first_move_ns"
end
if abs(minimum_ns - 120) lt 0.3
  echo "check minimum = pass"
else
  echo "check minimum = fail $&minimum_ns"
end
.endc
.end
