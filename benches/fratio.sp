fratio: f_OUT/f_REF against VOUT, nominal trim

* Supply through 1 ohm, cell current sensed apart
vsupply supply 0 {vdd}
rsupply supply vin 1
vsense vin vin_cells 0
vhalf half 0 {vdd/2}

* Reference through 1 kohm, VOUT through 10 ohm
.param vout_level=1.4 vout_top=0
.csparam supply_level={vdd}
vref_source vref_drive 0 1.4
rref vref_drive vref 1k
vout_source vout_drive 0 {vout_level + vout_top*vdd}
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
xconverter vin_cells 0 pd pdb div_ref div_out i_ref i_out ddr_vi_pair
xrings vin_cells 0 pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* Beat samplers, and 10 fF of wire and controller clock pin on ck_ref
xsample_a tap0 ck_ref a vin 0 ddr_dff
xsample_b tap2 ck_ref b vin 0 ddr_dff
cclock_load ck_ref 0 10f


.control
save v(ck_ref) v(tap0) v(tap2) v(half)

* Step VOUT from 0 V to the supply, frequencies over ten cycles each
let level = 0
while level le supply_level + 1m
  alterparam vout_level = $&level
  reset
  tran 50p 360n 0 50p
  let count_from = 160n
  source benches/measure/ring_frequency.ctl
  echo "fratio_point $&level $&f_ref $&f_out"
  let level = level + 0.1
end
.endc
.end
