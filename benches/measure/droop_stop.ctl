*ng_script
* Run on past the droop minimum

* Needs ramp_at, ramp_end, before_from and latest, with a transient paused at or after ramp_at.
* Resumes in steps of 20 ns and stops once VOUT has come back by half of its droop, at least
* 20 ns after its minimum and past ramp_end, the end of the load ramp, or at latest. A VOUT that
* rises early in the ramp, as after a placing pulse, must not end the run before the load is in.
* Leaves droop_v, low_at and stop_at.
meas tran vout_before avg v(vout) from=$&before_from to=$&ramp_at
let next_stop = ramp_at + 60n
let stopping = 0
while stopping = 0
  delete all
  stop when time > $&next_stop
  resume
  let stop_at = time[length(time) - 1]
  let vout_now = v(vout)[length(time) - 1]
  meas tran vout_low min v(vout) from=$&ramp_at to=$&stop_at
  let low_at = vecmax(time * (v(vout) le (vout_low + 1e-6)) * (time ge ramp_at))
  let droop_v = vout_before - vout_low
  let back = (vout_now - vout_low) ge (0.5 * droop_v)
  let past = (stop_at ge (low_at + 20n)) * (stop_at ge ramp_end)
  let stopping = (back * past) + (stop_at ge latest)
  let next_stop = stop_at + 20n
end
delete all
