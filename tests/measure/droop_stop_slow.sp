droop stop when VOUT never comes back

* 1.40 V before the step at 1 us, falling to 1.30 V by 1.5 us and staying there
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.5u 1.30 3u 1.30)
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

* Run on to the latest stop and take the whole fall
if abs(droop_v - 0.1) lt 1e-3
  echo "check droop = pass"
else
  echo "check droop = fail $&droop_v"
end
if (stop_at ge 1.6u) and (stop_at lt 1.63u)
  echo "check stop = pass"
else
  echo "check stop = fail $&stop_at"
end
.endc
.end
