*ng_script
* Ring pair trim search

* Runs the deck's circuit through the parameters trim_ref_code, trim_out_code, vout_level and
* vout_top, and needs v(ck_ref), v(tap0) and v(half) saved. Both offsets are input-referred at
* VOUT. The untrimmed offset keeps its sign, (f_OUT - f_REF)/K_VCO at 1.40 V, positive where the
* OUT ring runs fast, so that its spread over mismatch samples is one sigma of the offset; the
* trimmed offset is a magnitude, held to its limit.
* The search splits the correction between both codes, so that neither runs to the end of its
* range first. More capacitance on the OUT ring lowers f_OUT and more on the REF ring lowers
* f_REF, so the codes move apart from 8 in opposite directions.

* Keep the search state in the const plot, which every run can see
setplot const
let codes_ref = vector(10)
let codes_out = vector(10)
let levels = vector(10)
let errors = vector(10)
let ratios = vector(10)
let code_ref = 8
let code_out = 8
let level = 1.40
let top = 0
let untrimmed = 0
let untrimmed_ratio = 1
let kvco = 0
let slope = 0
let steps = 0
let best = 0
let index = 0
let run = 0
let step = 0
set stop_time = 250n

* Run each point, frequencies over ten cycles
while step lt 8
  alterparam trim_ref_code = $&code_ref
  alterparam trim_out_code = $&code_out
  alterparam vout_level = $&level
  alterparam vout_top = $&top
  reset
  tran 50p $stop_time 0 50p
  let count_from = 110n
  source benches/measure/ring_frequency.ctl
  set f_ref_hz = "$&f_ref"
  set f_out_hz = "$&f_out"
  setplot const
  let codes_ref[run] = code_ref
  let codes_out[run] = code_out
  let levels[run] = level + top
  let errors[run] = $f_out_hz - $f_ref_hz
  let ratios[run] = $f_out_hz / $f_ref_hz
  echo "run $&run: trim_ref $&code_ref trim_out $&code_out vout $&level top $&top f_ref $f_ref_hz f_out $f_out_hz"
  let run = run + 1

* Untrimmed error, then KVCO from a 20 mV step
  if step eq 0
    let untrimmed = errors[0]
    let untrimmed_ratio = ratios[0]
    let level = 1.42
  end
  if step eq 1
    let kvco = (errors[1] - errors[0])/0.02
    let level = 1.40
    let steps = 4 - 8*(untrimmed lt 0)
    if kvco le 0
      echo "Error: trim search: f_OUT - f_REF does not rise with VOUT"
      quit 1
    end
  end

* Slope of one code from four codes apart, then the estimate
  if step eq 2
    let slope = (errors[2] - errors[0])/steps
    if slope eq 0
      echo "Error: trim search: the trim codes do not move f_OUT - f_REF"
      quit 1
    end
    let steps = floor(-errors[0]/slope + 0.5)
  end

* Check the neighbour of the estimate on the far side
  if step eq 3
    let steps = steps + 1 - 2*((errors[3] lt 0) eq (slope lt 0))
  end

* Set each code from the signed count of codes
  if step lt 5
    let code_out = 8 + floor((steps + 1)/2)
    let code_ref = 8 - floor(steps/2)
    let code_out = code_out*(code_out gt 0)
    let code_out = code_out - (code_out - 15)*(code_out gt 15)
    let code_ref = code_ref*(code_ref gt 0)
    let code_ref = code_ref - (code_ref - 15)*(code_ref gt 15)
  end
* Find the best trimmed point at 1.40 V so far
  let best = 0
  let index = 0
  while index lt run
    if levels[index] eq 1.40
      if abs(errors[index]) lt abs(errors[best])
        let best = index
      end
    end
    let index = index + 1
  end

* Then run the best codes with VOUT at 0 V, at VIN and 200 mV above VREF,
* longer for the slow ring; the runs last long enough for ten cycles of a ring down to 72 MHz
* in the search and 44 MHz after it, since a slow mismatch sample of the drawn pair rests near 110 MHz
  if step eq 4
    let code_ref = codes_ref[best]
    let code_out = codes_out[best]
    let level = 0
    set stop_time = 340n
  end
  if step eq 5
    let top = 1
  end
  if step eq 6
    let level = 1.60
    let top = 0
  end
  let step = step + 1
end

* Take the figures at the best point
let kvco_mhz_per_v = kvco/1e6
let offset_untrimmed_mv = untrimmed/kvco*1e3
let offset_trimmed_mv = abs(errors[best])/kvco*1e3
let untrimmed_error_pct = 100*(untrimmed_ratio - 1)
let trim_ref_code = codes_ref[best]
let trim_out_code = codes_out[best]
source benches/measure/trim_distance.ctl
let fmin_ratio_trimmed = ratios[run - 3]
let fmax_ratio_trimmed = ratios[run - 2]
let fhigh_ratio_trimmed = ratios[run - 1]
