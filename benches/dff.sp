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
define larger(x, y) (x gt y)*x + (x le y)*y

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
let half = supply/2
meas tran edge_rise when v(ck)=$&half rise=2
meas tran edge_fall when v(ck)=$&half rise=3
meas tran q_rise when v(q)=$&half rise=1 from=$&edge_rise
meas tran q_fall when v(q)=$&half fall=1 from=$&edge_fall
let clock_to_q = 1e9 * larger(q_rise - edge_rise, q_fall - edge_fall)
set clock_to_q = "$&clock_to_q"
echo clock to q: rising q $&q_rise, falling q $&q_fall

* Bisect each data edge against its clock edge. Data that comes early is sampled,
* late data leaves the old value. Both ends of the bracket run first and must disagree.
* Scalars live in shell variables, since each run opens a new plot.
set worst = 0
foreach window 1 2
  set early = -400e-12
  set late = 400e-12
  set step = -2
  repeat 17
    if $step = -2
      let offset = $early
    else
      if $step = -1
        let offset = $late
      else
        let offset = ($early + $late)/2
      end
    end
    set offset = "$&offset"
    if $window = 1
      alterparam offset_rise = $offset
      alterparam offset_fall = -1e-9
    else
      alterparam offset_rise = -1e-9
      alterparam offset_fall = $offset
    end
    reset
    let stop = first + ($window + 1.9)*period
    tran 5p $&stop 0 5p
    let half = supply/2
    let rise_count = $window + 1
    meas tran edge when v(ck)=$&half rise=$&rise_count
    let settled = edge + 0.9*period
    meas tran q_final find v(q) at=$&settled

    * last time q was outside ten percent of its final rail
    let inside_window = (time gt edge) * (time lt settled)
    if q_final gt half
      let outside = v(q) lt 0.9*supply
    else
      let outside = v(q) gt 0.1*supply
    end
    let last_out = vecmax(outside * inside_window * time)
    let resolve = larger(0, last_out - edge)
    let worst = larger($worst, resolve)
    set worst = "$&worst"

    * sampled when q took the new value
    if $window = 1
      let sampled = q_final gt half
    else
      let sampled = q_final lt half
    end
    let offset_ps = 1e12*$offset
    let resolve_ps = 1e12*resolve
    echo window $window step $step: offset $&offset_ps ps, sampled $&sampled, resolved after $&resolve_ps ps

    if $step = -2
      if sampled = 0
        echo Error: early data at window $window was not sampled
      end
    else
      if $step = -1
        if sampled = 1
          echo Error: late data at window $window was sampled
        end
      else
        if sampled
          set early = $offset
        else
          set late = $offset
        end
      end
    end
    let step = $step + 1
    set step = "$&step"
  end
end

let resolve_ns = 1e9*$worst
echo resolve_ns = $&resolve_ns
echo clk_to_q_ns = $clock_to_q
echo iq_ua = $iq
.endc

.end
