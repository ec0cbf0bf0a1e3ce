vcopair: open-loop ring pair offset and trim search

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Both inputs at 1.40 V through 1 kohm, VOUT also at 0 V and at VIN
.param vout_level=1.40 vout_top=0 trim_ref_code=8 trim_out_code=8
vref_source vref_drive 0 1.40
rref vref_drive vref 1k
vout_source vout_drive 0 {vout_level + vout_top*vdd}
rout vout_drive vout 1k

* Power-down pulse at the start
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_drive pd 1k

* Trim pins through 1 kohm
vtrim_ref3 trim_ref3_drive 0 pwl(0 0 0.1n {vdd*floor(trim_ref_code/8)})
vtrim_ref2 trim_ref2_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_ref_code/4)-2*floor(trim_ref_code/8))})
vtrim_ref1 trim_ref1_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_ref_code/2)-2*floor(trim_ref_code/4))})
vtrim_ref0 trim_ref0_drive 0 pwl(0 0 0.1n {vdd*(trim_ref_code-2*floor(trim_ref_code/2))})
vtrim_out3 trim_out3_drive 0 pwl(0 0 0.1n {vdd*floor(trim_out_code/8)})
vtrim_out2 trim_out2_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_out_code/4)-2*floor(trim_out_code/8))})
vtrim_out1 trim_out1_drive 0 pwl(0 0 0.1n {vdd*(floor(trim_out_code/2)-2*floor(trim_out_code/4))})
vtrim_out0 trim_out0_drive 0 pwl(0 0 0.1n {vdd*(trim_out_code-2*floor(trim_out_code/2))})
rtrim_ref3 trim_ref3_drive trim_ref3 1k
rtrim_ref2 trim_ref2_drive trim_ref2 1k
rtrim_ref1 trim_ref1_drive trim_ref1 1k
rtrim_ref0 trim_ref0_drive trim_ref0 1k
rtrim_out3 trim_out3_drive trim_out3 1k
rtrim_out2 trim_out2_drive trim_out2 1k
rtrim_out1 trim_out1_drive trim_out1 1k
rtrim_out0 trim_out0_drive trim_out0 1k

* Front end
xdivider vref vout pdb div_ref div_out 0 ddr_divider_pair
xconverter vin 0 pd pdb div_ref div_out i_ref i_out ddr_vi_pair
xrings vin 0 pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
+ trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2 ddr_vco_pair

* Beat samplers, and 10 fF of wire and controller clock pin on ck_ref
xsample_a tap0 ck_ref a vin 0 ddr_dff
xsample_b tap2 ck_ref b vin 0 ddr_dff
cclock_load ck_ref 0 10f

* Both offsets are printed as magnitudes, input-referred at VOUT.
* The search splits the correction between both codes, so that neither
* runs to the end of its range first. More capacitance on the OUT ring
* lowers f_OUT and more on the REF ring lowers f_REF, so the codes move
* apart from 8 in opposite directions.
.control
save v(ck_ref) v(tap0) v(half)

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
set stop_time = 200n

* Run each point, frequencies over ten cycles
while step lt 8
  alterparam trim_ref_code = $&code_ref
  alterparam trim_out_code = $&code_out
  alterparam vout_level = $&level
  alterparam vout_top = $&top
  reset
  tran 50p $stop_time 0 50p
  meas tran ref_start when v(ck_ref)=v(half) rise=1 td=110n
  meas tran ref_stop when v(ck_ref)=v(half) rise=11 td=110n
  meas tran out_start when v(tap0)=v(half) rise=1 td=110n
  meas tran out_stop when v(tap0)=v(half) rise=11 td=110n
  let f_ref = 10/(ref_stop - ref_start)
  let f_out = 10/(out_stop - out_start)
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
  end

* Slope of one code from four codes apart, then the estimate
  if step eq 2
    let slope = (errors[2] - errors[0])/steps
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
* longer for the slow ring
  if step eq 4
    let code_ref = codes_ref[best]
    let code_out = codes_out[best]
    let level = 0
    set stop_time = 260n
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

* Report the best point
let kvco_mhz_per_v = kvco/1e6
let offset_untrimmed_mv = abs(untrimmed)/kvco*1e3
let offset_trimmed_mv = abs(errors[best])/kvco*1e3
let untrimmed_error_pct = 100*(untrimmed_ratio - 1)
let trim_ref_code = codes_ref[best]
let trim_out_code = codes_out[best]
let inside_ref = (trim_ref_code lt 15 - trim_ref_code)*trim_ref_code + (trim_ref_code ge 15 - trim_ref_code)*(15 - trim_ref_code)
let inside_out = (trim_out_code lt 15 - trim_out_code)*trim_out_code + (trim_out_code ge 15 - trim_out_code)*(15 - trim_out_code)
let trim_inside = (inside_ref lt inside_out)*inside_ref + (inside_ref ge inside_out)*inside_out
let fmin_ratio_trimmed = ratios[run - 3]
let fmax_ratio_trimmed = ratios[run - 2]
let fhigh_ratio_trimmed = ratios[run - 1]
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
echo "trim_ref_code = $&trim_ref_code"
echo "trim_out_code = $&trim_out_code"
echo "trim_inside = $&trim_inside"
echo "fmin_ratio_trimmed = $&fmin_ratio_trimmed"
echo "fmax_ratio_trimmed = $&fmax_ratio_trimmed"
echo "fhigh_ratio_trimmed = $&fhigh_ratio_trimmed"
.endc
.end
