tap duty cycles of 70 and 30 %, tap 2 three fifths of a period after tap 0

* OUT at 150 MHz, REF at 140 MHz, each high time 50 ps longer than its pulse width
.param period_out={1/150e6} period_ref={1/140e6}
vhalf half 0 0.9
vtap0 tap0 0 pulse(0 1.8 1.7n 50p 50p {0.70*period_out - 50p} {period_out})
vtap2 tap2 0 pulse(0 1.8 {1.7n + 0.6*period_out} 50p 50p {0.30*period_out - 50p} {period_out})
vclock ck_ref 0 pulse(0 1.8 3.1n 50p 50p {0.55*period_ref - 50p} {period_ref})

.control
save v(ck_ref) v(tap0) v(tap2) v(half)
tran 50p 360n 0 50p
let count_from = 160n
source benches/measure/ring_frequency.ctl
source benches/measure/tap_duty.ctl

* Compare with the known answers
if abs(tap0_duty - 100*0.70) lt 0.1
  echo "check tap 0 duty = pass"
else
  echo "check tap 0 duty = fail $&tap0_duty"
end
if abs(tap2_duty - 100*0.30) lt 0.1
  echo "check tap 2 duty = pass"
else
  echo "check tap 2 duty = fail $&tap2_duty"
end
if abs(ref_duty - 100*0.55) lt 0.1
  echo "check REF duty = pass"
else
  echo "check REF duty = fail $&ref_duty"
end
if abs(spacing - 0.6) lt 0.001
  echo "check spacing = pass"
else
  echo "check spacing = fail $&spacing"
end
.endc
.end
