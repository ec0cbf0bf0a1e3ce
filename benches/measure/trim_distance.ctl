*ng_script
* Trim code distance from the ends of the range

* Needs trim_ref_code and trim_out_code as vectors, each a whole code from 0 to 15. trim_inside
* is the number of steps between the nearer end of the range and whichever code lies closer to
* an end. A missing or impossible code stops ngspice with exit code 1.
let inside_ref = (trim_ref_code lt 15 - trim_ref_code)*trim_ref_code + (trim_ref_code ge 15 - trim_ref_code)*(15 - trim_ref_code)
let inside_out = (trim_out_code lt 15 - trim_out_code)*trim_out_code + (trim_out_code ge 15 - trim_out_code)*(15 - trim_out_code)
let trim_inside = (inside_ref lt inside_out)*inside_ref + (inside_ref ge inside_out)*inside_out

* Stop on a missing code or one off the range
set found = "$?&trim_inside"
if $found ne 1
  echo "Error: trim distance: a trim code is missing"
  quit 1
end
let whole = (trim_ref_code eq floor(trim_ref_code))*(trim_out_code eq floor(trim_out_code))
if (inside_ref lt 0) + (inside_out lt 0) + (whole eq 0)
  echo "Error: trim distance: codes $&trim_ref_code and $&trim_out_code are not both in 0 to 15"
  quit 1
end
