tone amplitude with the tones the other way round

* 40 mV peak to peak at 1 MHz and 20 mV at 3 MHz on 1.40 V
vfirst first 0 dc 0 sin(1.40 0.02 1meg)
vthird vout first dc 0 sin(0 0.01 3meg)
rwave vout 0 1k

.tran 1n 6u

.control
run
let tone_hz = 1meg
let tone_from = 4u
let tone_to = 6u
source benches/measure/tone.ctl
if abs(tone_pp - 0.04) lt 4e-4
  echo "check tone = pass"
else
  echo "check tone = fail $&tone_pp"
end
.endc
.end
