senselag: sense path lag after VOUT steps

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Reference through 1 kohm, VOUT steps through 10 ohm
vref_source vref_drive 0 1.4
rref vref_drive vref 1k
vout_source vout_drive 0 pwl(0 1.40 200n 1.40 200.1n 1.55 380n 1.55 380.1n 1.25 560n 1.25 560.1n 1.40
+ 740n 1.40 740.1n 1.37 920n 1.37 920.1n 1.40)
rout vout_drive vout 10

* Power-down pulse at the start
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

* Front end
xdivider vref vout pdb div_ref div_out 0 ddr_divider_pair
xconverter vin 0 pd pdb div_ref div_out i_ref i_out ddr_vi_pair
xrings vin 0 pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* Beat samplers, and 10 fF of wire and controller clock pin on ck_ref
xsample_a tap0 ck_ref a vin 0 ddr_dff
xsample_b tap2 ck_ref b vin 0 ddr_dff
cclock_load ck_ref 0 10f

.control
save v(ck_ref) v(tap0) v(half) v(vout)
tran 50p 1100n 0 50p

* Judge the steps, each edge and then the end of the run
compose step_edges values 200.05n 380.05n 560.05n 740.05n 920.05n 1100n
source benches/measure/sense_lag.ctl
echo "lag_ns = $&lag_ns"
echo "lag_small_ns = $&lag_small_ns"
echo "lag_small_tau_ns = $&lag_small_tau_ns"

* Report where the ring pair settles on the two large steps, for the loop model's ring law
let ratio_high = end_ratios[0]
let vout_high_v = end_vouts[0]
let ratio_low = end_ratios[1]
let vout_low_v = end_vouts[1]
echo "ratio_high = $&ratio_high"
echo "vout_high_v = $&vout_high_v"
echo "ratio_low = $&ratio_low"
echo "vout_low_v = $&vout_low_v"
.endc
.end
