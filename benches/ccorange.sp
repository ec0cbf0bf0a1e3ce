ccorange: converter and ring range against VOUT

* Supply through 1 ohm, cell current sensed apart
vsupply supply 0 {vdd}
rsupply supply vin 1
vsense vin vin_cells 0
vhalf half 0 {vdd/2}

* Reference through 1 kohm, VOUT through 10 ohm
.param vout_level=1.4 vout_top=0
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
save v(ck_ref) v(tap0) v(tap2) v(half) i(vsense)

* Run each VOUT level, frequencies over ten cycles
foreach point 0 1 2 3 4
  alterparam vout_top=0
  if $point = 0
    alterparam vout_level=0
  end
  if $point = 1
    alterparam vout_level=1.38
  end
  if $point = 2
    alterparam vout_level=1.40
  end
  if $point = 3
    alterparam vout_level=1.42
  end
  if $point = 4
    alterparam vout_level=0
    alterparam vout_top=1
  end
  reset
  tran 50p 360n 0 50p
  let count_from = 160n
  source benches/measure/ring_frequency.ctl
  meas tran supply_current avg i(vsense) from=160n to=360n
  set f_ref_{$point} = "$&f_ref"
  set f_out_{$point} = "$&f_out"
  set current_{$point} = "$&supply_current"
  echo "vout $point: f_ref $&f_ref f_out $&f_out supply $&supply_current"

  * Time ten high phases of each clock and the tap spacing at 1.40 V
  if $point = 2
    source benches/measure/tap_duty.ctl
    set tap0_duty = "$&tap0_duty"
    set tap2_duty = "$&tap2_duty"
    set ref_duty = "$&ref_duty"
    set spacing = "$&spacing"
  end
end

* Report figures
source benches/measure/ring_range.ctl
echo "f0_mhz = $&f0_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "fmin_ratio = $&fmin_ratio"
echo "fmax_ratio = $&fmax_ratio"
echo "rest_ratio = $&rest_ratio"
echo "iq_ua = $&iq_ua"
echo "tap0_duty_pct = $tap0_duty"
echo "tap2_duty_pct = $tap2_duty"
echo "ref_duty_pct = $ref_duty"
echo "tap_spacing = $spacing"
.endc
.end
