droop stop after one dip of 150 mV

* 1.40 V before the step at 1 us, a dip to 1.25 V at 1.1 us, back by 1.3 us, a deeper dip at 2 us
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.1u 1.25 1.3u 1.40 1.9u 1.40 2.0u 1.00 2.1u 1.40 3u 1.40)
rwave vout 0 1k

.tran 1n 3u

.control
let ramp_at = 1u
let ramp_end = 1.25u
let before_from = 0.9u
let latest = 1.6u
stop when time > $&ramp_at
run
source benches/measure/droop_stop.ctl

* Stop after the first dip has come back by half and the ramp has ended, before the later dip
if abs(droop_v - 0.15) lt 1e-3
  echo "check droop = pass"
else
  echo "check droop = fail $&droop_v"
end
if abs(low_at - 1.1u) lt 2n
  echo "check minimum time = pass"
else
  echo "check minimum time = fail $&low_at"
end
if (stop_at gt 1.25u) and (stop_at lt 1.29u)
  echo "check stop = pass"
else
  echo "check stop = fail $&stop_at"
end
.endc
.end
