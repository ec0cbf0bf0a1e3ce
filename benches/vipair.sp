vipair: converter pair alone, rest currents and their match

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1

* Divider taps from their Thevenin source, 137 kohm at 0.80 V
.param div_level=0.80 div_top=0
vdiv_ref div_ref_drive 0 0.80
rdiv_ref div_ref_drive div_ref 137k
vdiv_out div_out_drive 0 {div_level + div_top*vdd*4/7}
rdiv_out div_out_drive div_out 137k

* Power-down pulse at the start
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_drive pd 1k

* Converter pair, each output into a ring's input diode
xconverter vin 0 pd pdb div_ref div_out i_ref_meter i_out_meter ddr_vi_pair
vmeter_ref i_ref_meter i_ref 0
vmeter_out i_out_meter i_out 0
xdiode_ref i_ref i_ref 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=0.95 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdiode_out i_out i_out 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=0.95 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* Run each OUT tap level, currents averaged once settled
.control
save i(vmeter_ref) i(vmeter_out)
foreach point 0 1 2 3 4
  alterparam div_top=0
  if $point = 0
    alterparam div_level=0.80
  end
  if $point = 1
    alterparam div_level=0.79
  end
  if $point = 2
    alterparam div_level=0.81
  end
  if $point = 3
    alterparam div_level=0
  end
  if $point = 4
    alterparam div_level=0
    alterparam div_top=1
  end
  reset
  tran 1n 400n
  meas tran current_ref avg i(vmeter_ref) from=300n to=400n
  meas tran current_out avg i(vmeter_out) from=300n to=400n
  set ref_{$point} = "$&current_ref"
  set out_{$point} = "$&current_out"
  echo "point $point: i_ref $&current_ref i_out $&current_out"
end

* Report the match at rest, the gain at VOUT and the clamp ends
source benches/measure/converter_pair.ctl
echo "rest_ua = $&rest_ua"
echo "offset_pct = $&offset_pct"
echo "gain_per_v = $&gain_per_v"
echo "floor_ratio = $&floor_ratio"
echo "ceiling_ratio = $&ceiling_ratio"
.endc
.end
