ringpair: drawn ring pair at equal input currents

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Equal input currents, 8 uA with 1 Mohm across, about 9 uA at tt
iref_feed vin i_ref 8u
rref_feed vin i_ref 1meg
iout_feed vin i_out 8u
rout_feed vin i_out 1meg

* Power-down released at 20 ns
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_drive pd 1k

* Trim code 8 on both rings
vtrim_high trim_high 0 pwl(0 0 0.1n {vdd})
vtrim_low trim_low 0 pwl(0 0 0.1n 0)
rtrim_ref3 trim_high trim_ref3 1k
rtrim_ref2 trim_low trim_ref2 1k
rtrim_ref1 trim_low trim_ref1 1k
rtrim_ref0 trim_low trim_ref0 1k
rtrim_out3 trim_high trim_out3 1k
rtrim_out2 trim_low trim_out2 1k
rtrim_out1 trim_low trim_out1 1k
rtrim_out0 trim_low trim_out0 1k

* Ring pair
xrings vin 0 pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* Flip-flop clock inputs on ck_ref, with 10 fF of wire and controller pin
xclock_p1 clock_bar1 ck_ref vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n1 clock_bar1 ck_ref 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_p2 clock_bar2 ck_ref vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n2 clock_bar2 ck_ref 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_wire ck_ref 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1

* Flip-flop data inputs on the taps, with the master latch open. The pass
* gates are held on, so each tap always sees the master node, which is the
* heavier half of the real load.
xtap0_pass_p tap0_master 0 tap0 vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap0_pass_n tap0_master vin tap0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap0_latch_p tap0_bar tap0_master vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtap0_latch_n tap0_bar tap0_master 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtap2_pass_p tap2_master 0 tap2 vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap2_pass_n tap2_master vin tap2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap2_latch_p tap2_bar tap2_master vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtap2_latch_n tap2_bar tap2_master 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* The offset is 100 x |f_OUT/f_REF - 1|, each frequency over 20 cycles
* from 150 ns, so the bias nets have settled after the release.
.control
save v(ck_ref) v(tap0) v(tap2) v(half)
tran 50p 560n 0 50p

* Time 20 cycles of each ring
meas tran ref_start when v(ck_ref)=v(half) rise=1 td=150n
meas tran ref_stop when v(ck_ref)=v(half) rise=21 td=150n
meas tran out_start when v(tap0)=v(half) rise=1 td=150n
meas tran out_stop when v(tap0)=v(half) rise=21 td=150n
let f_ref = 20/(ref_stop - ref_start)
let f_out = 20/(out_stop - out_start)

* Time ten high phases of each clock and the tap spacing
meas tran tap2_start when v(tap2)=v(half) rise=1 td=$&out_start
let tap0_high = 0
let tap2_high = 0
let ref_high = 0
let tap_delay = 0
foreach cycle 1 2 3 4 5 6 7 8 9 10
  meas tran tap0_rise_$cycle when v(tap0)=v(half) rise=$cycle td=150n
  meas tran tap0_fall_$cycle when v(tap0)=v(half) fall=$cycle td=$&out_start
  meas tran tap2_rise_$cycle when v(tap2)=v(half) rise=$cycle td=$&out_start
  meas tran tap2_fall_$cycle when v(tap2)=v(half) fall=$cycle td=$&tap2_start
  meas tran ref_rise_$cycle when v(ck_ref)=v(half) rise=$cycle td=150n
  meas tran ref_fall_$cycle when v(ck_ref)=v(half) fall=$cycle td=$&ref_start
  let tap0_high = tap0_high + tap0_fall_$cycle - tap0_rise_$cycle
  let tap2_high = tap2_high + tap2_fall_$cycle - tap2_rise_$cycle
  let ref_high = ref_high + ref_fall_$cycle - ref_rise_$cycle
  let tap_delay = tap_delay + tap2_rise_$cycle - tap0_rise_$cycle
end

* Report figures
let offset_pct = 100*abs(f_out/f_ref - 1)
let f_ref_mhz = f_ref/1e6
let f_out_mhz = f_out/1e6
let tap0_duty_pct = 10*tap0_high*f_out
let tap2_duty_pct = 10*tap2_high*f_out
let ref_duty_pct = 10*ref_high*f_ref
let tap_spacing = tap_delay*f_out/10
echo "offset_pct = $&offset_pct"
echo "f_ref_mhz = $&f_ref_mhz"
echo "f_out_mhz = $&f_out_mhz"
echo "tap0_duty_pct = $&tap0_duty_pct"
echo "tap2_duty_pct = $&tap2_duty_pct"
echo "ref_duty_pct = $&ref_duty_pct"
echo "tap_spacing = $&tap_spacing"
.endc
.end
