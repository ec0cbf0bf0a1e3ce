demi-droop wake from VOUT near VIN, worst trim skew

.include loop_fixture.spice
.param preset_code=4 pd_release=0.3u supply_ripple=0

* trim codes of the worst skew in the mismatch run
.param trim_ref_code=3 trim_out_code=15

* no load in power-down, so VOUT floats up; 2 mA from the release of pd
iload vout 0 pwl(0 0 {pd_release} 0 {pd_release+10n} 2m)

.tran 50p 6u

.control
save vout
run
meas tran vout_start_v find v(vout) at=0.3u
echo "vout_start_v = $&vout_start_v"
let edge_at = 0.3u
let target_v = 1.40
let band_share = 0.03
source benches/measure/band_entry.ctl
echo "wake_us = $&entry_us"
.endc
.end
