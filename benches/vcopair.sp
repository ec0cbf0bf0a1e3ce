vcopair: open-loop ring pair offset and trim search

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1
vhalf half 0 {vdd/2}

* Both inputs at 1.40 V through 1 kohm
.param vout_level=1.40 trim_ref_code=8 trim_out_code=8
vref_source vref_drive 0 1.40
rref vref_drive vref 1k
vout_source vout_drive 0 {vout_level}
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
* The search estimates trim_out from the slope to the end code, checks
* the neighbour on the far side, and moves trim_ref only when trim_out
* runs out of range.
.control
save v(ck_ref) v(tap0) v(half)

* Keep the search state in the const plot, which every run can see
setplot const
let codes_ref = vector(8)
let codes_out = vector(8)
let levels = vector(8)
let errors = vector(8)
let code_ref = 8
let code_out = 8
let level = 1.40
let untrimmed = 0
let kvco = 0
let slope_out = 0
let best = 0
let index = 0
let run = 0
let step = 0

* Run each trim point, frequencies over twenty cycles
while step lt 8
  alterparam trim_ref_code = $&code_ref
  alterparam trim_out_code = $&code_out
  alterparam vout_level = $&level
  reset
  tran 50p 200n 0 50p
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
  let levels[run] = level
  let errors[run] = $f_out_hz - $f_ref_hz
  echo "run $&run: trim_ref $&code_ref trim_out $&code_out vout $&level f_ref $f_ref_hz f_out $f_out_hz"
  let run = run + 1

* Choose the next point
  if step eq 0
    let untrimmed = errors[0]
    let level = 1.42
    let step = 1
  else
    if step eq 1
      let kvco = (errors[1] - errors[0])/0.02
      let level = 1.40
      let code_out = 15 - 15*(untrimmed lt 0)
      let step = 2
    else
      if step eq 2
        let slope_out = (errors[2] - errors[0])/(code_out - 8)
        let code_out = floor(8 - errors[0]/slope_out + 0.5)
        let code_out = code_out*(code_out gt 0)
        let code_out = code_out - (code_out - 15)*(code_out gt 15)
        let step = 3
        if code_out eq codes_out[2]
          let step = 4
        end
        if code_out eq 8
          let step = 4
        end
      else
        let step = step + 1
      end
    end
  end

* Find the best point so far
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

* Check the neighbour of the best point on the far side
  if step eq 4
    let code_ref = codes_ref[best]
    let code_out = codes_out[best] + 1 - 2*(errors[best] lt 0)
    let step = 6
    if code_out ge 0
      if code_out le 15
        let step = 5
      end
    end
  end

* Move trim_ref when trim_out is at an end and still short
  if step eq 6
    let code_out = codes_out[best]
    let code_ref = 8
    let step = 8
    if abs(errors[best]) gt abs(slope_out)/2
      if code_out eq 0
        let step = 7
      end
      if code_out eq 15
        let step = 7
      end
    end
    if step eq 7
      let code_ref = floor(8 + errors[best]/slope_out + 0.5)
      let code_ref = code_ref*(code_ref gt 0)
      let code_ref = code_ref - (code_ref - 15)*(code_ref gt 15)
    end
  end
end

* Report the best point
let kvco_mhz_per_v = kvco/1e6
let offset_untrimmed_mv = abs(untrimmed)/kvco*1e3
let offset_trimmed_mv = abs(errors[best])/kvco*1e3
let trim_ref_code = codes_ref[best]
let trim_out_code = codes_out[best]
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_ref_code = $&trim_ref_code"
echo "trim_out_code = $&trim_out_code"
.endc
.end
