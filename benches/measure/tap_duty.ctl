*ng_script
* Tap duty cycles and spacing

* Needs count_from, out_start, out_stop, ref_start and ref_stop as vectors, as ring_frequency.ctl
* leaves them, after a transient that saved v(ck_ref), v(tap0), v(tap2) and v(half). Each clock's
* high time is summed over ten cycles from its first rise, and the spacing is the mean delay from
* a tap 0 rise to the next tap 2 rise, as a share of the OUT period.

* Sum ten high phases of each clock and ten tap delays
meas tran tap2_start when v(tap2)=v(half) rise=1 td=$&out_start
let tap0_high = 0
let tap2_high = 0
let ref_high = 0
let tap_delay = 0
foreach cycle 1 2 3 4 5 6 7 8 9 10
  meas tran tap0_rise_$cycle when v(tap0)=v(half) rise=$cycle td=$&count_from
  meas tran tap0_fall_$cycle when v(tap0)=v(half) fall=$cycle td=$&out_start
  meas tran tap2_rise_$cycle when v(tap2)=v(half) rise=$cycle td=$&out_start
  meas tran tap2_fall_$cycle when v(tap2)=v(half) fall=$cycle td=$&tap2_start
  meas tran ref_rise_$cycle when v(ck_ref)=v(half) rise=$cycle td=$&count_from
  meas tran ref_fall_$cycle when v(ck_ref)=v(half) fall=$cycle td=$&ref_start
  let tap0_high = tap0_high + tap0_fall_$cycle - tap0_rise_$cycle
  let tap2_high = tap2_high + tap2_fall_$cycle - tap2_rise_$cycle
  let ref_high = ref_high + ref_fall_$cycle - ref_rise_$cycle
  let tap_delay = tap_delay + tap2_rise_$cycle - tap0_rise_$cycle
end

* Work out the figures
let tap0_duty = 100 * tap0_high / (out_stop - out_start)
let tap2_duty = 100 * tap2_high / (out_stop - out_start)
let ref_duty = 100 * ref_high / (ref_stop - ref_start)
let spacing = tap_delay / (out_stop - out_start)

* Stop where an edge is missing. The tenth edge of each kind stands for the nine before it,
* which a failed sum would otherwise skip without a word.
set found = "$?&tap2_start$?&tap0_fall_10$?&tap2_rise_10$?&tap2_fall_10$?&ref_fall_10"
if $found ne 11111
  echo "Error: tap duty: edges found $found of 11111"
  quit 1
end
