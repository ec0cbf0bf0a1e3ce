ring frequencies, REF at 120 MHz and OUT at 150 MHz

vhalf half 0 0.9
vclock ck_ref 0 pulse(0 1.8 3.1n 50p 50p {0.5/120e6 - 50p} {1/120e6})
vtap tap0 0 pulse(0 1.8 1.7n 50p 50p {0.5/150e6 - 50p} {1/150e6})

.control
save v(ck_ref) v(tap0) v(half)
tran 50p 360n 0 50p
let count_from = 160n
source benches/measure/ring_frequency.ctl

* Compare with the known answers
if abs(f_ref/120e6 - 1) lt 1e-4
  echo "check f_ref = pass"
else
  echo "check f_ref = fail $&f_ref"
end
if abs(f_out/150e6 - 1) lt 1e-4
  echo "check f_out = pass"
else
  echo "check f_out = fail $&f_out"
end
.endc
.end
