senselag: sense path lag after VOUT steps

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Reference through 1 kohm, VOUT steps through 10 ohm
vref_source vref_drive 0 1.4
rref vref_drive vref 1k
vout_source vout_drive 0 pwl(0 1.40 200n 1.40 200.1n 1.55 380n 1.55 380.1n 1.25 560n 1.25 560.1n 1.40
+ 740n 1.40 740.1n 1.37 920n 1.37 920.1n 1.40)
rout vout_drive vout 10

* Power-down pulse at the start
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_drive pd 1k

* Trim code 8 on both rings
vtrim_high trim_high 0 pwl(0 0 0.1n {vdd})
vtrim_low trim_low 0 pwl(0 0 0.1n 0)
rtrim_ref3 trim_high trim_ref3 1k
rtrim_ref2 trim_low trim_ref2 1k
rtrim_ref1 trim_low trim_ref1 1k
rtrim_ref0 trim_low trim_ref0 1k
rtrim_out3 trim_high trim_out3 1k
rtrim_out2 trim_low trim_out2 1k
rtrim_out1 trim_low trim_out1 1k
rtrim_out0 trim_low trim_out0 1k

* Front end
xdivider vref vout pdb div_ref div_out 0 ddr_divider_pair
xconverter vin 0 pd pdb div_ref div_out i_ref i_out ddr_vi_pair
xrings vin 0 pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* Beat samplers, and 10 fF of wire and controller clock pin on ck_ref
xsample_a tap0 ck_ref a vin 0 ddr_dff
xsample_b tap2 ck_ref b vin 0 ddr_dff
cclock_load ck_ref 0 10f

* Each step is judged from its VOUT edge to the first time that f_OUT/f_REF,
* taken cycle by cycle, reaches 90 % of the change between the 50 ns before
* the edge and the 50 ns before the next one. Edges are counted on the
* samples first, so no measure runs past the last edge and fails.
.control
save v(ck_ref) v(tap0) v(half)
tran 50p 1100n 0 50p

* Count rising edges, rounding away the error of the mean
let above = v(tap0) gt v(half)
let last = length(above) - 1
let out_count = floor(mean(above[1,last] gt above[0,last - 1])*last + 0.5) - 1
let above = v(ck_ref) gt v(half)
let ref_count = floor(mean(above[1,last] gt above[0,last - 1])*last + 0.5) - 1
let out_count = out_count - (out_count - 400)*(out_count gt 400)
let ref_count = ref_count - (ref_count - 400)*(ref_count gt 400)
echo "senselag: $&out_count OUT edges, $&ref_count REF edges"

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
compose step_edges values 200.05n 380.05n 560.05n 740.05n 920.05n 1100n
let lags = vector(5)
let found_all = 1
let step = 0
while step lt 5
  let edge_time = step_edges[step]
  let next_time = step_edges[step + 1]
  let before = (sample_times ge edge_time - 50n)*(sample_times lt edge_time)
  let after = (sample_times ge next_time - 50n)*(sample_times lt next_time)
  let start_ratio = mean(ratios*before)/mean(before)
  let end_ratio = mean(ratios*after)/mean(after)
  let progress = (ratios - start_ratio)/(end_ratio - start_ratio)
  let found = 0
  let index = 1
  while index lt sample_count
    if sample_times[index] gt edge_time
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
  echo "senselag: step $&step ratio $&start_ratio to $&end_ratio, lag $&lag ns, found $&found"
  let step = step + 1
end

* Report figures
if found_all eq 1
  let lag_ns = vecmax(lags)
  let lag_small_ns = vecmax(lags[3,4])
  echo "lag_ns = $&lag_ns"
  echo "lag_small_ns = $&lag_small_ns"
else
  echo "senselag: a step never reached 90 % of its change"
end
.endc
.end
