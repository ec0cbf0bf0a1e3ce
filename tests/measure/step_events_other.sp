step events with A changing first and the code moving down

* A rises at 29.5 ns and B at 40 ns after the edge at 1 us, the code moves from 9 to 8 units
* at 44.8 ns and VOUT bottoms out at 83 ns.
vbeat_a beat_a 0 pwl(0 0 1.0294u 0 1.0295u 1.8 3u 1.8)
vbeat_b beat_b 0 pwl(0 1.8 1.0399u 1.8 1.04u 0 3u 0)
vcode code 0 pwl(0 9 1.0447u 9 1.0448u 8 3u 8)
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.083u 1.21 1.2u 1.40 3u 1.40)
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

if abs(first_change_ns - 29.5) lt 0.3
  echo "check first change = pass"
else
  echo "check first change = fail $&first_change_ns"
end
if abs(first_move_ns - 44.8) lt 0.3
  echo "check first move = pass"
else
  echo "check first move = fail $&first_move_ns"
end
if abs(minimum_ns - 83) lt 0.3
  echo "check minimum = pass"
else
  echo "check minimum = fail $&minimum_ns"
end
.endc
.end
