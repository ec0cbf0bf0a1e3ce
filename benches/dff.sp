demi-droop sampler flip-flop resolution

.param period=6.667n edge=100p first=1n
.param offset_rise=-1n offset_fall=-1n
.csparam supply={vdd}
.csparam period={period}
.csparam first={first}

* supplies, each flip-flop under test on its own source
vsupply vin 0 {vdd}
vdut vdut 0 {vdd}
vbeat vbeat 0 {vdd}

* stand-in for the ring and clock buffers
.subckt bench_inverter in out vin vss
xp out in vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* clock, rising at first and every period after
vck ck_source 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
rck ck_source ck_gate 1k
xck_buffer ck_gate ck vin 0 bench_inverter
* wire-load estimate, clock net with the controller pin
cck_wire ck 0 10f

* data, rising near the second clock edge and falling near the third
vd d_source 0 pwl(0 {vdd} {first+period+offset_rise} {vdd} {first+period+offset_rise+edge} 0
+ {first+2*period+offset_fall} 0 {first+2*period+offset_fall+edge} {vdd})
rd d_source d_gate 1k
xd_buffer d_gate d vin 0 bench_inverter
* wire-load estimate, tap net
cd_wire d 0 8f

* flip-flop under test, and the second sampler on the same clock
xdut d ck q vdut 0 ddr_dff
xsecond 0 ck q_second vin 0 ddr_dff
* controller pin with wire
cq q 0 5f
cq_second q_second 0 5f

* supply current set, data at 17/16 of the clock frequency, a beat every 16 clock cycles
vck_beat ck_beat_source 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
rck_beat ck_beat_source ck_beat_gate 1k
xck_beat_buffer ck_beat_gate ck_beat vin 0 bench_inverter
* wire-load estimate, clock net
cck_beat_wire ck_beat 0 10f
vd_beat d_beat_source 0 pulse({vdd} 0 {first} {edge} {edge} {period*8/17-edge} {period*16/17})
rd_beat d_beat_source d_beat_gate 1k
xd_beat_buffer d_beat_gate d_beat vin 0 bench_inverter
* wire-load estimate, tap net
cd_beat_wire d_beat 0 8f
xbeat d_beat ck_beat q_beat vbeat 0 ddr_dff
xbeat_second 0 ck_beat q_beat_second vin 0 ddr_dff
cq_beat q_beat 0 5f
cq_beat_second q_beat_second 0 5f

.control
set noaskquit
save ck q i(vbeat)

* measure supply current over one beat
let stop = first + 17*period
tran 2p $&stop 0 20p
let from = first + period
let to = from + 16*period
meas tran beat_current avg i(vbeat) from=$&from to=$&to
let iq = -1e6 * beat_current
set iq = "$&iq"

* measure clock to q with data a nanosecond ahead
let stop = first + 2.9*period
tran 2p $&stop 0 2p
source benches/measure/clock_to_q.ctl
set clock_to_q = "$&clock_to_q"
echo clock to q: rising q $&q_rise, falling q $&q_fall

* bisect each data edge against its clock edge
source benches/measure/sampler_resolve.ctl
echo resolve_ns = $&resolve_ns
echo clk_to_q_ns = $clock_to_q
echo iq_ua = $iq
.endc

.end
