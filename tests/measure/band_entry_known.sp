band entry on a known waveform

* From 1.90 V at the edge (0.3 us) into the 3 % band of 1.40 V at 2 us, out again at 2.5 us
* and back in for good at 2.6 us
vwave vout 0 pwl(0 1.90 0.3u 1.90 2u 1.44 2.4u 1.43 2.5u 1.30 2.6u 1.39 6u 1.40)
rwave vout 0 1k

.tran 1n 6u

.control
run
let edge_at = 0.3u
let target_v = 1.40
let band_share = 0.03
source benches/measure/band_entry.ctl
if abs(entry_us - 2.2644) lt 2e-3
  echo "check entry = pass"
else
  echo "check entry = fail $&entry_us"
end
.endc
.end
