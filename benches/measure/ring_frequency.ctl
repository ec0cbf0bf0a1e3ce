*ng_script
* Ring pair frequencies

* Needs count_from as a vector, after a transient that saved v(ck_ref), v(tap0) and v(half).
* Each frequency is taken over the ten cycles that follow the first rising edge after
* count_from. A clock with fewer edges stops ngspice with exit code 1.
meas tran ref_start when v(ck_ref)=v(half) rise=1 td=$&count_from
meas tran ref_stop when v(ck_ref)=v(half) rise=11 td=$&count_from
meas tran out_start when v(tap0)=v(half) rise=1 td=$&count_from
meas tran out_stop when v(tap0)=v(half) rise=11 td=$&count_from
let f_ref = 10/(ref_stop - ref_start)
let f_out = 10/(out_stop - out_start)

* Stop where a clock had too few edges, one digit for each figure
set found = "$?&f_ref$?&f_out"
if $found ne 11
  echo "Error: ring frequency: figures found $found of 11"
  quit 1
end
