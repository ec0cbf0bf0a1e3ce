tap duty cycles with a tap 2 that never toggles, which must fail
* expect Error: tap duty: edges found 01001

.param period_out={1/150e6} period_ref={1/140e6}
vhalf half 0 0.9
vtap0 tap0 0 pulse(0 1.8 1.7n 50p 50p {0.5*period_out - 50p} {period_out})
vtap2 tap2 0 dc 0
vclock ck_ref 0 pulse(0 1.8 3.1n 50p 50p {0.5*period_ref - 50p} {period_ref})

.control
save v(ck_ref) v(tap0) v(tap2) v(half)
tran 50p 360n 0 50p
let count_from = 160n
source benches/measure/ring_frequency.ctl
source benches/measure/tap_duty.ctl
echo "tap2_duty_pct = $&tap2_duty"
.endc
.end
