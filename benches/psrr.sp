demi-droop rejection of 1 MHz input ripple at 5 mA

.param preset_code=4 pd_release=20n supply_ripple=0.1
.include loop_fixture.spice

* load, ramped in after wake
iload vout 0 pwl(0 0 0.1u 0 1.1u 5m)

.tran 50p 6u

.control
save vout
run
let tone_hz = 1meg
let tone_from = 4u
let tone_to = 6u
source benches/measure/tone.ctl
let psrr_db = 20 * log10(tone_pp / 0.1)
echo "psrr_db = $&psrr_db"
.endc
.end
