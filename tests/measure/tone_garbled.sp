tone amplitude with no VOUT node, which must fail

vfirst vsense 0 dc 0 sin(1.40 0.01 1meg)
rwave vsense 0 1k

.tran 1n 6u

.control
run
let tone_hz = 1meg
let tone_from = 4u
let tone_to = 6u
source benches/measure/tone.ctl
echo "tone_pp = $&tone_pp"
.endc
.end
