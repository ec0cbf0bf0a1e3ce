Controller d_cosim smoke test

* Typical supply, since this deck runs outside signoff
.param vdd=1.8
.param period=6.667n
.param start=25n
.include ddr_ctrl.spice

vsupply supply 0 {vdd}
rsupply supply vin 1

* Power down for 20 ns, clock from 25 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 1k
vck ck_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
rck ck_source ck 1k

* Beat with VOUT low: 00, 01, 11, 10, quarters of 6, 4, 6 and 4 cycles, 0.3 ns after each edge
vb b_source 0 pulse(0 {vdd} {start+period+0.3n} 100p 100p {10*period-100p} {20*period})
rb b_source b 1k
va a_source 0 pulse(0 {vdd} {start+5*period+0.3n} 100p 100p {10*period-100p} {20*period})
ra a_source a 1k

* Preset 37
vhigh high 0 {vdd}
rpreset6 0 preset6 1k
rpreset5 high preset5 1k
rpreset4 0 preset4 1k
rpreset3 0 preset3 1k
rpreset2 high preset2 1k
rpreset1 0 preset1 1k
rpreset0 high preset0 1k

xdut vin 0 ck a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d ddr_ctrl

* Enable inputs of the array, estimate
cload_s6 en_s6 0 20f
cload_s5 en_s5 0 20f
cload_s4 en_s4 0 20f
cload_s3 en_s3 0 20f
cload_s2 en_s2 0 20f
cload_s1 en_s1 0 20f
cload_s0 en_s0 0 20f
cload_b3 en_b3 0 20f
cload_b2 en_b2 0 20f
cload_b1 en_b1 0 20f
cload_b0 en_b0 0 20f
cload_d en_d 0 20f

.control
set num_threads=1
save ck en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d
tran 10p 300n

* Read the code after edge 40
meas tran s6 find v(en_s6) at=295n
meas tran s5 find v(en_s5) at=295n
meas tran s4 find v(en_s4) at=295n
meas tran s3 find v(en_s3) at=295n
meas tran s2 find v(en_s2) at=295n
meas tran s1 find v(en_s1) at=295n
meas tran s0 find v(en_s0) at=295n
meas tran b3 find v(en_b3) at=295n
meas tran b2 find v(en_b2) at=295n
meas tran b1 find v(en_b1) at=295n
meas tran b0 find v(en_b0) at=295n
let half = 0.9
let segments = (s6 gt half) + (s5 gt half) + (s4 gt half) + (s3 gt half) + (s2 gt half) + (s1 gt half) + (s0 gt half)
let code = 16 * segments + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let thermometer = (s0 ge s1) * (s1 ge s2) * (s2 ge s3) * (s3 ge s4) * (s4 ge s5) * (s5 ge s6)
echo "code = $&code"

* Time the first enables, set at edge 3, from clock to enable
meas tran clock_edge when v(ck)=0.9 rise=3
meas tran enable_edge when v(en_s1)=0.9 rise=1
let ck_to_enable_ns = (enable_edge - clock_edge) * 1e9
echo "ck_to_enable_ns = $&ck_to_enable_ns"

* Preset 37 plus eight soft start quarters
if code = 45 & thermometer = 1 & ck_to_enable_ns > 0.25 & ck_to_enable_ns < 0.35
  echo "cosim_smoke = pass"
else
  echo "cosim_smoke = fail"
end
.endc

.end
