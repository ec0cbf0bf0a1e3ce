load edge figures with a 100 mV dip, then a 200 mV dip

vwave vout 0 pwl(0 1.40 1.0u 1.40 1.2u 1.30 1.4u 1.40 2.0u 1.40 2.2u 1.20 2.4u 1.40 6u 1.40)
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

* Take the deeper dip and the later exit
if abs(droop_v - 0.2) lt 1e-3
  echo "check deeper dip = pass"
else
  echo "check deeper dip = fail $&droop_v"
end
if abs(settle_us - 1.372) lt 2e-3
  echo "check later exit = pass"
else
  echo "check later exit = fail $&settle_us"
end
.endc
.end
