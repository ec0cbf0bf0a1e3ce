sampler figures, the falling output slower to leave the clock, the falling data slower to resolve

.param aperture_rise=37p aperture_fall=-53p clean_rise=100p clean_fall=150p slow_rise=300p slow_fall=600p
.include sampler_stand_in.spice

.control
save ck q

* Clock to output with data a nanosecond ahead
let stop = first + 2.9*period
tran 2p $&stop 0 2p
source benches/measure/clock_to_q.ctl
if abs(clock_to_q - 0.175) lt 0.002
  echo "check clock to q = pass"
else
  echo "check clock to q = fail $&clock_to_q"
end

* Resolve time, the slow delay plus 45 ps to the 90 % point, less one time step
source benches/measure/sampler_resolve.ctl
if abs(resolve_ns - 0.6425) lt 0.004
  echo "check resolve = pass"
else
  echo "check resolve = fail $&resolve_ns"
end
.endc
.end
