demi-droop light load, 8 to 0.1 mA and back

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load, 8 mA after wake, released to 0.1 mA at 1 us, back to 8 mA at 5 us
iload vout 0 pwl(0 0 0.05u 0 0.85u 8m 1u 8m 1.5u 0.1m 5u 0.1m 5.5u 8m)

.tran 50p 6u

.control
save vout
let ramp_at = 5u
let ramp_end = 5.5u
let before_from = 4.9u
let latest = 6u
stop when time > $&ramp_at
run

* Mean and ripple at 0.1 mA
let window_from = 3u
let window_to = 5u
source benches/measure/window.ctl
echo "vout_mean_v = $&vout_mean_v"
echo "ripple_pp_v = $&ripple_pp_v"

* Droop of the step back to 8 mA
source benches/measure/droop_stop.ctl
echo "droop_v = $&droop_v"

* Keep the waveform for the datasheet
wrdata datasheet_vout.dat vout
.endc
.end
