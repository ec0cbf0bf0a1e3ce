*ng_script
* Load step event times

* Needs ramp_at (the start of the load edge), events_to and level as vectors, and beat_a, beat_b
* and array_code as vectors on the scale of a transient that saved v(vout). The deck makes beat_a
* and beat_b from the sampler outputs and array_code from the segment and binary group enables, so the
* dither unit does not count as a move. Times are in ns from ramp_at. A missing vector, or no
* change of (A, B) or of the code after ramp_at, stops ngspice with exit code 1, so that no
* figure is printed.

* Take the state and the code just before the edge
let event_state = 2*(beat_a gt level) + (beat_b gt level)
let event_before = floor(mean(time lt ramp_at)*length(time) + 0.5)
if event_before lt 1
  echo "Error: step events: no point before the load edge"
  quit 1
end
let event_state_held = event_state[event_before - 1]
let event_code_held = array_code[event_before - 1]

* Find the first change of (A, B) and the first code move after it
* Each search adds a second to every point that does not qualify, so the earliest one wins.
let event_after = time ge ramp_at
let event_changed = (abs(event_state - event_state_held) gt 0.5)*event_after
let event_change_at = vecmin(time + (1 - event_changed))
let event_moved = (abs(array_code - event_code_held) gt 0.5)*event_after
let event_move_at = vecmin(time + (1 - event_moved))

* Find the droop minimum, the first point at the lowest VOUT
meas tran event_lowest min v(vout) from=$&ramp_at to=$&events_to
let event_at_lowest = (v(vout) le event_lowest + 1u)*event_after*(time le events_to)
let event_lowest_at = vecmin(time + (1 - event_at_lowest))

set found = "$?&event_change_at$?&event_move_at$?&event_lowest_at"
if $found ne 111
  echo "Error: step events: figures found $found of 111"
  quit 1
end
if event_change_at ge 1
  echo "Error: step events: (A, B) did not change after the load edge"
  quit 1
end
if event_move_at ge 1
  echo "Error: step events: the code did not move after the load edge"
  quit 1
end
let first_change_ns = 1e9*(event_change_at - ramp_at)
let first_move_ns = 1e9*(event_move_at - ramp_at)
let minimum_ns = 1e9*(event_lowest_at - ramp_at)
