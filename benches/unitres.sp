demi-droop switch unit resistance, driver delay and power-down leakage

.param edge=100p on_at=2n off_at=22n
.csparam supply={vdd}

* array on, one segment switching, vout held at 1.40 V
vsupply vin_source 0 {vdd}
rsupply vin_source vin 1
vout vout 0 1.40
vpd pd_source 0 0
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 {on_at} 0 {on_at+edge} {vdd} {off_at} {vdd} {off_at+edge} 0)
ren en_source en_s6 1k
voff off_source 0 0
roff off_source off 1k
xon vin 0 vout pd en_s6 off off off off off off off off off off off ddr_array

* array powered down with every enable high, vout held at 0 V
vleak_supply vin_leak_source 0 {vdd}
rleak_supply vin_leak_source vin_leak 1
vout_leak vout_leak 0 0
vpd_leak pd_leak_source 0 {vdd}
rpd_leak pd_leak_source pd_leak 1k
vall all_source 0 {vdd}
rall all_source all 1k
xleak vin_leak 0 vout_leak pd_leak all all all all all all all all all all all all ddr_array

* output capacitor on a 1 V ramp through 1 ohm
vramp ramp_source 0 pwl(0 0 {on_at} 0 {off_at} 1)
rramp ramp_source cap 1
xcap cap 0 ddr_cout

.control
save vin vout en_s6 xon.gate_s6 cap i(vout) i(vleak_supply) i(vramp)
tran 5p 32n

* resistance of one unit in the 16-unit segment
meas tran segment_current avg i(vout) from=15n to=20n
meas tran vin_on avg v(vin) from=15n to=20n
let unit_r_kohm = (vin_on - 1.40) / (segment_current / 16) / 1000

* driver delay, en 50 % to gate 50 %, both edges
let half = supply/2
meas tran en_rise when v(en_s6)=$&half rise=1
meas tran gate_fall when v(xon.gate_s6)=$&half fall=1
meas tran en_fall when v(en_s6)=$&half fall=1
meas tran gate_rise when v(xon.gate_s6)=$&half rise=1
let delay_on = gate_fall - en_rise
let delay_off = gate_rise - en_fall
let gate_delay_ns = 1e9 * ((delay_on gt delay_off)*delay_on + (delay_on le delay_off)*delay_off)

* gate edge, 10 % to 90 %, both edges
let low = 0.1*supply
let high = 0.9*supply
meas tran fall_start when v(xon.gate_s6)=$&high fall=1
meas tran fall_end when v(xon.gate_s6)=$&low fall=1
meas tran rise_start when v(xon.gate_s6)=$&low rise=1
meas tran rise_end when v(xon.gate_s6)=$&high rise=1
let fall_time = fall_end - fall_start
let rise_time = rise_end - rise_start
let gate_edge_ns = 1e9 * ((fall_time gt rise_time)*fall_time + (fall_time le rise_time)*rise_time)

* power-down leakage of the whole array and its drivers
meas tran leak_current avg i(vleak_supply) from=15n to=30n
let pd_leak_ua = -1e6 * leak_current

* output capacitance from the charging current on the ramp
meas tran ramp_current avg i(vramp) from=10n to=20n
meas tran cap_start find v(cap) at=10n
meas tran cap_end find v(cap) at=20n
let cout_pf = 1e12 * (-ramp_current) * 10e-9 / (cap_end - cap_start)

echo unit_r_kohm = $&unit_r_kohm
echo gate_delay_ns = $&gate_delay_ns
echo gate_edge_ns = $&gate_edge_ns
echo pd_leak_ua = $&pd_leak_ua
echo cout_pf = $&cout_pf
.endc

.end
