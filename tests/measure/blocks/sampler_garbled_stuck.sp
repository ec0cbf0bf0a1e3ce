sampler resolve time with a q that never samples, which must fail
* expect Error: sampler resolve: early data at window 1 was not sampled

.param vdd=1.8 period=6.667n edge=100p first=1n
.param offset_rise=-1n offset_fall=-1n
.csparam supply={vdd}
.csparam period={period}
.csparam first={first}
vck ck 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
vq q 0 dc 0

.control
save ck q
source benches/measure/sampler_resolve.ctl
echo "resolve_ns = $&resolve_ns"
.endc
.end
