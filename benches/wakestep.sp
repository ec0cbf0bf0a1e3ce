demi-droop loaded wake, then a step to 8 mA

.param preset_code=4 pd_release=0.1u supply_ripple=0
.include loop_fixture.spice

* load, 2 mA at 1.40 V from power-down, then 6 mA more in 0.5 us
rload vout 0 700
istep vout 0 pwl(0 0 3u 0 3.5u 6m)

.tran 50p 4.1u

.control
save vout
let ramp_at = 3u
let ramp_end = 3.5u
let before_from = 2.9u
let latest = 4.1u

* Run to the step, then past the droop minimum
stop when time > $&ramp_at
run
source benches/measure/droop_stop.ctl
echo "droop_v = $&droop_v"
.endc
.end
