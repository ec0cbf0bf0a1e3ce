worst droop over two phases, the deeper one second

* Each phase is its own transient through the droop stop
.param bottom=1.40
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.1u {bottom} 1.3u 1.40 3u 1.40)
rwave vout 0 1k

.tran 1n 3u

.control
let ramp_at = 1u
let ramp_end = 1.2u
let before_from = 0.9u
let latest = 1.6u
let worst_droop = 0
let droop_first = 0
let droop_second = 0

* First phase
alterparam bottom = 1.30
reset
stop when time > $&ramp_at
tran 1n 3u
source benches/measure/droop_stop.ctl
let droop_first = droop_v
source benches/measure/worst_droop.ctl

* Second phase
alterparam bottom = 1.20
reset
delete all
stop when time > $&ramp_at
tran 1n 3u
source benches/measure/droop_stop.ctl
let droop_second = droop_v
source benches/measure/worst_droop.ctl

* Keep the 200 mV phase as the worst, and each phase's own droop
if abs(worst_droop - 0.2) lt 1e-3
  echo "check worst = pass"
else
  echo "check worst = fail $&worst_droop"
end
if (abs(droop_first - (1.40 - 1.30)) lt 1e-3) and (abs(droop_second - (1.40 - 1.20)) lt 1e-3)
  echo "check each phase = pass"
else
  echo "check each phase = fail $&droop_first $&droop_second"
end
.endc
.end
