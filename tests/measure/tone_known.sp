tone amplitude on a known waveform

* 20 mV peak to peak at 1 MHz and 40 mV at 3 MHz on 1.40 V
vfirst first 0 dc 0 sin(1.40 0.01 1meg)
vthird vout first dc 0 sin(0 0.02 3meg)
rwave vout 0 1k

.tran 1n 6u

.control
run
let tone_hz = 1meg
let tone_from = 4u
let tone_to = 6u
source benches/measure/tone.ctl
if abs(tone_pp - 0.02) lt 2e-4
  echo "check tone = pass"
else
  echo "check tone = fail $&tone_pp"
end
.endc
.end
