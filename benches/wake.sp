demi-droop wake-up at 2 mA

.param preset_code=4 pd_release=0.1u supply_ripple=0
.include loop_fixture.spice

* load, 2 mA at 1.40 V, so VOUT starts from 0 V in power-down
rload vout 0 700

.tran 50p 6u

.control
save vout
run
let edge_at = 0.1u
let before_from = 0.05u
let final_from = 5u
let final_to = 6u
let band_share = 0.03
source benches/measure/load_edge.ctl
echo "wake_us = $&settle_us"

* Keep the waveform for the datasheet
wrdata datasheet_vout.dat vout
.endc
.end
