demi-droop load step, 1 to 8 mA in 0.5 us, from set rest phases

* The preset is the 1 mA rest code of each corner, so the loop rests early; any code serves.
.param preset_code={vdd < 1.71 ? 12 : vdd > 1.89 ? 3 : 5} pd_release=20n supply_ripple=0
.param phase_index=-1
.csparam phase_chosen={phase_index}
.csparam supply_level={vdd}
.include loop_fixture.spice

* VOUT starts at 1.40 V, the 1 mA load from wake, the step to 8 mA once the beat is placed
.ic v(vout)=1.40
iload vout 0 pwl(0 0 20n 0 70n 1m)
istep vout 0 pwl(0 0 1u 0 1.5u 7m)

.tran 50p 6u

.control
save vout xdut.ck_ref xdut.xcore.tap0 xdut.xcore.tap2 xdut.a xdut.b
+ xdut.en_s6 xdut.en_s5 xdut.en_s4 xdut.en_s3 xdut.en_s2 xdut.en_s1 xdut.en_s0
+ xdut.en_b3 xdut.en_b2 xdut.en_b1 xdut.en_b0
set root = "$ROOT"
let place_from = 0.4u
let ramp_earliest = 0.8u
let ramp_latest = 1.8u
let step_rise = 0.5u
let step_amount = 7m
let level = supply_level / 2

* Take the two worst phases of the recorded sweep at this corner, or the one asked for
if phase_chosen ge 0
  compose phases values $&phase_chosen $&phase_chosen
  let count = 1
else
  let count = 2
  if supply_level lt 1.71
    compose phases values 3 0
  else
    if supply_level gt 1.89
      compose phases values 2 4
    else
      compose phases values 2 0
    end
  end
end
* Keep these in the constant plot, since each phase opens its own
let worst_droop = 0
let placed_count = 0
let index = 0
let phase_index = 0
let run_to = 0
let run_full = 0
let settle_us = 0
while index lt count
  let phase_index = phases[index]

  * Run the first phase to the end for the settling, the others past their minimum
  if index = 0
    let run_to = 6u
  else
    let run_to = ramp_latest + 0.8u
  end
  source benches/measure/rest_phase.ctl
  let before_from = ramp_at - 0.1u
  let ramp_end = ramp_at + step_rise
  let latest = ramp_at + 0.6u
  echo "$placed_name = $&placed"
  if index = 0
    let run_full = phase_chosen lt 0
  else
    let run_full = 0
  end
  if run_full
    resume
    let edge_at = ramp_at
    let final_from = 5u
    let final_to = 6u
    let band_share = 0.02
    source benches/measure/load_edge.ctl
    echo "settle_us = $&settle_us"
    let events_to = final_from

    * Keep the whole step for the datasheet
    wrdata datasheet_vout.dat vout
    echo "datasheet: step at $&ramp_at s"
  else
    source benches/measure/droop_stop.ctl
    let events_to = stop_at
  end
  echo "$droop_name = $&droop_v"

  * Time the first change of (A, B), the first code move and the minimum
  let beat_a = v(xdut.a)
  let beat_b = v(xdut.b)
  let array_code = 0*time
  foreach bit s6 s5 s4 s3 s2 s1 s0
    let array_code = array_code + 16*(v(xdut.en_$bit) gt level)
  end
  let array_code = array_code + 8*(v(xdut.en_b3) gt level) + 4*(v(xdut.en_b2) gt level)
  let array_code = array_code + 2*(v(xdut.en_b1) gt level) + (v(xdut.en_b0) gt level)
  source benches/measure/step_events.ctl
  echo "first_change_{$phase_name}_ns = $&first_change_ns"
  echo "first_move_{$phase_name}_ns = $&first_move_ns"
  echo "minimum_{$phase_name}_ns = $&minimum_ns"
  source benches/measure/worst_droop.ctl
  let placed_count = placed_count + placed
  let index = index + 1
end
let droop_v = worst_droop
echo "droop_v = $&droop_v"
echo "phases_placed = $&placed_count"
rusage time
.endc
.end
