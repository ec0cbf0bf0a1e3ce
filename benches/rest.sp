demi-droop rest at 1 mA from a wake

* The preset is the datasheet's for loads up to 2 mA, and the 1 mA load is on from the start, so
* the loop finds its 1 mA rest from the wake's soft start, not from a transient of its own.
.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* load on from the start, an ideal source as in the other loop benches; until the array conducts
* after the wake it pulls VOUT a little below 0 V, which the window at 4 to 6 us does not see
iload vout 0 dc 1m

* Gear's rule with a 0.1 ns step: at ss, 1.98 V and -40 C a cycle of several hundred mV and a
* quiet rest can both hold at 1 mA, and from this wake the trapezoidal rule's trajectory reached
* the rest where Gear's reached the cycle, so the bench takes the one that finds the cycle.
.options method=gear
.tran 100p 6u

.control
save vout
run
let window_from = 4u
let window_to = 6u
source benches/measure/window.ctl
.endc
.end
