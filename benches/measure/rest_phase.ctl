*ng_script
* Rest phase placement ahead of a load step

* Needs root (the project folder), phase_index, place_from, ramp_earliest, ramp_latest,
* step_rise, step_amount, level and run_to, and a current source istep that makes the step.
* Starts a transient to run_to and leaves it paused at ramp_at, where the step starts, with
* the beat at the rest phase, and with placed, held_position and held_gap set and phase_name,
* droop_name and placed_name named.
set wr_singlescale
set wr_vecnames
let placing = -1
shell tclsh $root/benches/measure/rest_phase.tcl start rest_phase.state rest_phase_next.ctl phase $&phase_index earliest $&ramp_earliest latest $&ramp_latest level $&level rise $&step_rise amount $&step_amount
source rest_phase_next.ctl
if placing < 0
  echo "Error: rest phase placement did not start"
  quit 1
end
delete all
stop when time > $&place_from
tran 50p $&run_to

* Move the beat stop by stop
let rounds = 0
while placing > 0
  wrdata rest_phase.dat v(xdut.ck_ref) v(xdut.xcore.tap0) v(xdut.xcore.tap2) v(xdut.a) v(xdut.b)
  let placing = -1
  shell tclsh $root/benches/measure/rest_phase.tcl step rest_phase.state rest_phase.dat rest_phase_next.ctl
  source rest_phase_next.ctl
  let rounds = rounds + 1
  if placing < 0
    echo "Error: rest phase placement failed"
    quit 1
  end
  if rounds > 80
    echo "Error: rest phase placement did not end"
    quit 1
  end
  delete all
  stop when time > $&next_stop
  resume
end

* Read what the controller holds at the step
wrdata rest_phase.dat v(xdut.ck_ref) v(xdut.xcore.tap0) v(xdut.xcore.tap2) v(xdut.a) v(xdut.b)
let placed = -1
shell tclsh $root/benches/measure/rest_phase.tcl report rest_phase.state rest_phase.dat rest_phase_next.ctl
source rest_phase_next.ctl
if placed < 0
  echo "Error: rest phase report failed"
  quit 1
end
delete all
