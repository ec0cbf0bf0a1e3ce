window mean, ripple and extremes on a known waveform

* 1.41 V with a 20 mV peak-to-peak triangle from 3 to 5 us, a 100 mV spike before the window and
* a fall to 1.30 V after it, which the extremes must not see
vwave vout 0 pwl(0 1.40 2.0u 1.40 2.1u 1.50 2.2u 1.40 3u 1.41 3.25u 1.42 3.5u 1.41 3.75u 1.40
+ 4u 1.41 4.25u 1.42 4.5u 1.41 4.75u 1.40 5u 1.41 5.5u 1.30 6u 1.30)
rwave vout 0 1k

.tran 1n 6u

.control
run
let window_from = 3u
let window_to = 5u
source benches/measure/window.ctl
if abs(vout_mean_v - 1.41) lt 1e-4
  echo "check mean = pass"
else
  echo "check mean = fail $&vout_mean_v"
end
if abs(ripple_pp_v - 0.02) lt 1e-4
  echo "check ripple = pass"
else
  echo "check ripple = fail $&ripple_pp_v"
end
if abs(vout_min_v - 1.40) lt 1e-4
  echo "check minimum = pass"
else
  echo "check minimum = fail $&vout_min_v"
end
if abs(vout_max_v - 1.42) lt 1e-4
  echo "check maximum = pass"
else
  echo "check maximum = fail $&vout_max_v"
end
.endc
.end
