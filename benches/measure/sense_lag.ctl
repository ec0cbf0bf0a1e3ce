*ng_script
* Sense lag after VOUT steps

* Needs step_edges as a vector (each VOUT edge, then the end of the run), after a transient that
* saved v(ck_ref), v(tap0), v(half) and v(vout). Each step is judged from its VOUT edge to the
* first time that f_OUT/f_REF, taken cycle by cycle, reaches 90 % of the change between the 50 ns
* before the edge and the 50 ns before the next one. lag_small_ns is the worst of the last two
* steps, which the bench makes small. lag_small_tau_ns is the mean time to 63.2 % of the change
* over the same two steps, one time constant of a first-order lag. end_ratios and end_vouts keep
* f_OUT/f_REF and VOUT over the last 50 ns of each step. Edges are counted on the samples first,
* so no measure runs past the last edge and fails. A stopped ring or a step that never settles stops ngspice with exit code 1.

* Count rising edges, rounding away the error of the mean
let above = v(tap0) gt v(half)
let last = length(above) - 1
let out_count = floor(mean(above[1,last] gt above[0,last - 1])*last + 0.5) - 1
let above = v(ck_ref) gt v(half)
let ref_count = floor(mean(above[1,last] gt above[0,last - 1])*last + 0.5) - 1
let out_count = out_count - (out_count - 400)*(out_count gt 400)
let ref_count = ref_count - (ref_count - 400)*(ref_count gt 400)
echo "senselag: $&out_count OUT edges, $&ref_count REF edges"
set found = "$?&out_count$?&ref_count"
if $found ne 11
  echo "Error: sense lag: no v(tap0) or v(ck_ref) to count edges on"
  quit 1
end
if (out_count lt 2) + (ref_count lt 2)
  echo "Error: sense lag: a ring stopped, $&out_count OUT and $&ref_count REF edges"
  quit 1
end

* Time every rising edge. Each vector keeps a spare entry, because ngspice
* crashed (munmap_chunk) filling an exactly sized one after some 390 measures.
let out_edges = vector(out_count + 1)
let ref_edges = vector(ref_count + 1)
let index = 0
while index lt out_count
  let rise = index + 1
  meas tran edge when v(tap0)=v(half) rise=$&rise
  let out_edges[index] = edge
  let index = index + 1
end
let index = 0
while index lt ref_count
  let rise = index + 1
  meas tran edge when v(ck_ref)=v(half) rise=$&rise
  let ref_edges[index] = edge
  let index = index + 1
end

* Take f_OUT/f_REF at the middle of each OUT cycle
let sample_count = out_count - 1
let sample_times = vector(sample_count)
let ratios = vector(sample_count)
let index = 0
let pointer = 0
while index lt sample_count
  let middle = (out_edges[index] + out_edges[index + 1])/2
  while pointer lt ref_count - 2
    if ref_edges[pointer + 1] gt middle
      break
    end
    let pointer = pointer + 1
  end
  let period_out = out_edges[index + 1] - out_edges[index]
  let period_ref = ref_edges[pointer + 1] - ref_edges[pointer]
  let sample_times[index] = middle
  let ratios[index] = period_ref/period_out
  let index = index + 1
end

* Judge each step
let step_count = length(step_edges) - 1
let lags = vector(step_count)
let taus = vector(step_count)
let end_ratios = 0*vector(step_count)
let end_vouts = 0*vector(step_count)
let found_all = 1
let step = 0
while step lt step_count
  let edge_time = step_edges[step]
  let next_time = step_edges[step + 1]
  let before = (sample_times ge edge_time - 50n)*(sample_times lt edge_time)
  let after = (sample_times ge next_time - 50n)*(sample_times lt next_time)
  if (mean(before) eq 0) + (mean(after) eq 0)
    echo "Error: sense lag: no OUT cycle in the 50 ns before an edge of step $&step"
    quit 1
  end
  let start_ratio = mean(ratios*before)/mean(before)
  let end_ratio = mean(ratios*after)/mean(after)
  let plateau_from = next_time - 50n
  meas tran plateau_vout avg v(vout) from=$&plateau_from to=$&next_time
  let end_ratios[step] = end_ratio
  let end_vouts[step] = plateau_vout
  let progress = (ratios - start_ratio)/(end_ratio - start_ratio)
  let found = 0
  let index = 1
  let timed = 0
  while index lt sample_count
    if sample_times[index] gt edge_time
      if (timed eq 0)*(progress[index] ge 0.632)
        let share = (0.632 - progress[index - 1])/(progress[index] - progress[index - 1])
        let crossing = sample_times[index - 1] + share*(sample_times[index] - sample_times[index - 1])
        let taus[step] = (crossing - edge_time)*1e9
        let timed = 1
      end
      if progress[index] ge 0.9
        let share = (0.9 - progress[index - 1])/(progress[index] - progress[index - 1])
        let crossing = sample_times[index - 1] + share*(sample_times[index] - sample_times[index - 1])
        let lags[step] = (crossing - edge_time)*1e9
        let found = 1
        break
      end
    end
    let index = index + 1
  end
  let found_all = found_all*found
  let lag = lags[step]
  let tau = taus[step]
  echo "senselag: step $&step ratio $&start_ratio to $&end_ratio, lag $&lag ns, tau $&tau ns, found $&found"
  let step = step + 1
end

* Take the worst step, and the worst of the last two
if found_all eq 0
  echo "Error: sense lag: a step never reached 90 % of its change"
  quit 1
end
if vecmin(end_vouts) le 0
  echo "Error: sense lag: no v(vout) to average"
  quit 1
end
let lag_ns = vecmax(lags)
let lag_small_ns = vecmax(lags[step_count - 2, step_count - 1])
let lag_small_tau_ns = mean(taus[step_count - 2, step_count - 1])
