sampler resolve time with a clock that never toggles, which must fail
* expect Error: sampler resolve: no clock edge or no q at window 1 step -2

.param vdd=1.8 period=6.667n edge=100p first=1n
.param offset_rise=-1n offset_fall=-1n
.csparam supply={vdd}
.csparam period={period}
.csparam first={first}
vck ck 0 dc 0
vq q 0 pulse(0 {vdd} {first+period} 50p 50p {period} {2*period})

.control
save ck q
source benches/measure/sampler_resolve.ctl
echo "resolve_ns = $&resolve_ns"
.endc
.end
