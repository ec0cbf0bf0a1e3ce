ring frequencies from a run too short for ten cycles, which must fail
* expect Error: ring frequency: figures found 00

vhalf half 0 0.9
vclock ck_ref 0 pulse(0 1.8 3.1n 50p 50p {0.5/150e6 - 50p} {1/150e6})
vtap tap0 0 pulse(0 1.8 1.7n 50p 50p {0.5/120e6 - 50p} {1/120e6})

.control
save v(ck_ref) v(tap0) v(half)
tran 50p 220n 0 50p
let count_from = 160n
source benches/measure/ring_frequency.ctl
echo "f_ref = $&f_ref"
echo "f_out = $&f_out"
.endc
.end
