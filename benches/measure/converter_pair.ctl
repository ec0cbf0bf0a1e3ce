*ng_script
* Converter pair figures

* Needs ref_N and out_N (N = 0 to 4) as shell variables, the REF and OUT currents with the OUT tap
* at 0.80 V, 0.79 V, 0.81 V, 0 V and VIN x 4/7. The gain is per volt at VOUT, through the 4/7 of
* the divider, and relative to the REF current at rest. A missing point stops ngspice with exit
* code 1.

* Stop where a point is missing, one digit for each value, or where the REF converter is off.
* An unset variable would read as nothing and still leave a figure.
set found = "$?ref_0$?out_0$?ref_1$?out_1$?ref_2$?out_2$?ref_3$?out_3$?ref_4$?out_4"
if $found ne 1111111111
  echo "Error: converter pair: points found $found of 1111111111"
  quit 1
end
let rest_ua = 1e6 * $ref_0
if rest_ua le 0
  echo "Error: converter pair: no REF current at rest"
  quit 1
end

* Work out the figures
let offset_pct = 100 * abs($out_0 / $ref_0 - 1)
let gain_per_v = ($out_2 - $out_1) / (0.02 * 7/4) / $ref_0
let floor_ratio = $out_3 / $ref_3
let ceiling_ratio = $out_4 / $ref_4

* Stop where a figure could not be worked out
set found = "$?&rest_ua$?&offset_pct$?&gain_per_v$?&floor_ratio$?&ceiling_ratio"
if $found ne 11111
  echo "Error: converter pair: figures found $found of 11111"
  quit 1
end
