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

* the same with vout held at 1.15 V, where a droop takes it
vsupply_low vin_low_source 0 {vdd}
rsupply_low vin_low_source vin_low 1
vout_low vout_low 0 1.15
xlow vin_low 0 vout_low pd en_s6 off off off off off off off off off off off ddr_array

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
save vin vout en_s6 xon.gate_s6 cap i(vout) i(vleak_supply) i(vramp) vin_low i(vout_low)
tran 5p 32n

* take the figures from the windows of the stimulus
let segment_units = 16
let vout_held = 1.40
let on_from = 15n
let on_to = 20n
let leak_from = 15n
let leak_to = 30n
let ramp_from = 10n
let ramp_to = 20n
source benches/measure/switch_array.ctl
let vout_low_held = 1.15
source benches/measure/unit_low.ctl

echo unit_r_kohm = $&unit_r_kohm
echo unit_r_low_kohm = $&unit_r_low_kohm
echo gate_delay_ns = $&gate_delay_ns
echo gate_edge_ns = $&gate_edge_ns
echo pd_leak_ua = $&pd_leak_ua
echo cout_pf = $&cout_pf
.endc

.end
