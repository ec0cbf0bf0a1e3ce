*ng_script
* Ring range figures

* Needs f_ref_N and f_out_N (N = 0 to 4, VOUT at 0 V, 1.38 V, 1.40 V, 1.42 V and VIN) and
* current_2 as shell variables. A missing point stops ngspice with exit code 1.

* Stop where a point is missing, one digit for each value. An unset variable would read as
* nothing and still leave a figure.
set found = "$?f_ref_0$?f_ref_1$?f_ref_2$?f_ref_3$?f_ref_4$?f_out_0$?f_out_1$?f_out_2$?f_out_3$?f_out_4$?current_2"
if $found ne 11111111111
  echo "Error: ring range: points found $found of 11111111111"
  quit 1
end

* Work out the figures
let f0_mhz = $f_ref_2 / 1e6
let kvco_mhz_per_v = ($f_out_3 - $f_out_1) / 0.04 / 1e6
let fmin_ratio = $f_out_0 / $f_ref_0
let fmax_ratio = $f_out_4 / $f_ref_4
let rest_ratio = $f_out_2 / $f_ref_2
let iq_ua = $current_2 * 1e6

* Stop where a figure could not be worked out
set found = "$?&f0_mhz$?&kvco_mhz_per_v$?&fmin_ratio$?&fmax_ratio$?&rest_ratio$?&iq_ua"
if $found ne 111111
  echo "Error: ring range: figures found $found of 111111"
  quit 1
end
