demi-droop wake from VOUT near VIN, most skewed trim sample

.param preset_code=4 pd_release=20n supply_ripple=0
.include loop_fixture.spice

* Start VOUT at VIN, since the array discharges it in power-down. The short pd pulse leaves it
* there, so the wake meets the clamp ceiling with the sample's trim skew. benches/wakehigh.tcl sets
* the mismatch sample and its trim codes.
.ic v(vout)={vdd}

* 2 mA from the release of pd
iload vout 0 pwl(0 0 {pd_release} 0 {pd_release+10n} 2m)

.tran 50p 6u

.control
save vout
run

meas tran vout_start_v find v(vout) at=20n
meas tran vout_end_v avg v(vout) from=5u to=6u
echo "vout_start_v = $&vout_start_v"
echo "vout_end_v = $&vout_end_v"
let edge_at = 20n
let target_v = 1.40
let band_share = 0.03
source benches/measure/band_entry.ctl
echo "wake_us = $&entry_us"
.endc
.end
