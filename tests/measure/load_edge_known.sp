load edge figures on a known waveform

* 1.40 V before the edge, a 150 mV dip, a 30 mV overshoot inside the band, a last exit at 2.0872 us
vwave vout 0 pwl(0 1.40 1.0u 1.40 1.1u 1.25 1.5u 1.43 2.0u 1.36 2.2u 1.41 6u 1.41)
rwave vout 0 1k

.tran 1n 6u

.control
run
let edge_at = 1u
let before_from = 0.9u
let final_from = 5u
let final_to = 6u
let band_share = 0.02
source benches/measure/load_edge.ctl

* Compare with the known answers
if abs(droop_v - 0.15) lt 1e-3
  echo "check droop = pass"
else
  echo "check droop = fail $&droop_v"
end
if abs(overshoot_v - 0.03) lt 1e-3
  echo "check overshoot = pass"
else
  echo "check overshoot = fail $&overshoot_v"
end
if abs(settle_us - 1.0872) lt 2e-3
  echo "check settle = pass"
else
  echo "check settle = fail $&settle_us"
end
.endc
.end
