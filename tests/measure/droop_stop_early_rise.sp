droop stop when VOUT rises early in the ramp

* 1.35 V before the step at 1 us, up to 1.37 V at 1.05 us, down to 1.10 V at 1.35 us and back
* to 1.40 V by 1.45 us, with the ramp ending at 1.5 us
vwave vout 0 pwl(0 1.35 1.0u 1.35 1.05u 1.37 1.35u 1.10 1.45u 1.40 3u 1.40)
rwave vout 0 1k

.tran 1n 3u

.control
let ramp_at = 1u
let ramp_end = 1.5u
let before_from = 0.9u
let latest = 1.6u
stop when time > $&ramp_at
run
source benches/measure/droop_stop.ctl

* Take the late dip, not the rise before it
if abs(droop_v - 0.25) lt 1e-3
  echo "check droop = pass"
else
  echo "check droop = fail $&droop_v"
end
if abs(low_at - 1.35u) lt 2n
  echo "check minimum time = pass"
else
  echo "check minimum time = fail $&low_at"
end
if (stop_at ge 1.5u) and (stop_at lt 1.53u)
  echo "check stop = pass"
else
  echo "check stop = fail $&stop_at"
end
.endc
.end
