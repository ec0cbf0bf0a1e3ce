vcopair: open-loop ring pair offset and trim search

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Both inputs at 1.40 V through 1 kohm, VOUT also at 0 V and at VIN
.param vout_level=1.40 vout_top=0 trim_ref_code=8 trim_out_code=8
vref_source vref_drive 0 1.40
rref vref_drive vref 1k
vout_source vout_drive 0 {vout_level + vout_top*vdd}
rout vout_drive vout 1k

* Power-down pulse at the start
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_drive pd 1k

* Trim pins through 1 kohm
vtrim_ref3 trim_ref3_drive 0 pwl(0 0 0.1n {vdd*floor(trim_ref_code/8)})
vtrim_ref2 trim_ref2_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_ref_code/4)-2*floor(trim_ref_code/8))})
vtrim_ref1 trim_ref1_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_ref_code/2)-2*floor(trim_ref_code/4))})
vtrim_ref0 trim_ref0_drive 0 pwl(0 0 0.1n {vdd*(trim_ref_code-2*floor(trim_ref_code/2))})
vtrim_out3 trim_out3_drive 0 pwl(0 0 0.1n {vdd*floor(trim_out_code/8)})
vtrim_out2 trim_out2_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_out_code/4)-2*floor(trim_out_code/8))})
vtrim_out1 trim_out1_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_out_code/2)-2*floor(trim_out_code/4))})
vtrim_out0 trim_out0_drive 0 pwl(0 0 0.1n {vdd*(trim_out_code-2*floor(trim_out_code/2))})
rtrim_ref3 trim_ref3_drive trim_ref3 1k
rtrim_ref2 trim_ref2_drive trim_ref2 1k
rtrim_ref1 trim_ref1_drive trim_ref1 1k
rtrim_ref0 trim_ref0_drive trim_ref0 1k
rtrim_out3 trim_out3_drive trim_out3 1k
rtrim_out2 trim_out2_drive trim_out2 1k
rtrim_out1 trim_out1_drive trim_out1 1k
rtrim_out0 trim_out0_drive trim_out0 1k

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
save v(ck_ref) v(tap0) v(half)

* Search the trim codes, then report the best point
source benches/measure/trim_search.ctl
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
echo "trim_ref_code = $&trim_ref_code"
echo "trim_out_code = $&trim_out_code"
echo "trim_inside = $&trim_inside"
echo "fmin_ratio_trimmed = $&fmin_ratio_trimmed"
echo "fmax_ratio_trimmed = $&fmax_ratio_trimmed"
echo "fhigh_ratio_trimmed = $&fhigh_ratio_trimmed"
.endc
.end
