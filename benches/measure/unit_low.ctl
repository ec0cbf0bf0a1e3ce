*ng_script
* Switch unit resistance with VOUT low

* Needs segment_units, vout_low_held, on_from and on_to as vectors, after a transient that saved
* v(vin_low) and i(vout_low). A second segment drives VOUT held at vout_low_held, where a droop
* takes it, and its enable rises with en_s6. A missing vector or no current stops ngspice with
* exit code 1, so that no figure is printed.
meas tran low_current avg i(vout_low) from=$&on_from to=$&on_to
meas tran vin_low_on avg v(vin_low) from=$&on_from to=$&on_to
set found = "$?&low_current$?&vin_low_on"
if $found ne 11
  echo "Error: unit low: figures found $found of 11"
  quit 1
end
if low_current le 0
  echo "Error: unit low: no current from the segment into VOUT"
  quit 1
end
let unit_r_low_kohm = (vin_low_on - vout_low_held) / (low_current / segment_units) / 1000
