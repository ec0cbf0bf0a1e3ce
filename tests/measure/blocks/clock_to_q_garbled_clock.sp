sampler clock to output with a clock that never toggles, which must fail
* expect Error: clock to q: an edge of the clock or of q is missing

.param vdd=1.8 period=6.667n edge=100p first=1n
.csparam supply={vdd}
.csparam period={period}
.csparam first={first}
vck ck 0 dc 0
vq q 0 pulse(0 {vdd} {first+period} 50p 50p {period} {2*period})

.control
save ck q
let stop = first + 2.9*period
tran 2p $&stop 0 2p
source benches/measure/clock_to_q.ctl
echo "clk_to_q_ns = $&clock_to_q"
.endc
.end
