unit low: the segment never turns on

vsupply_low vin_low 0 1.8
rsegment vin_low 0 187.5
vout_low vout_low 0 1.15

.control
save vin_low i(vout_low)
tran 1n 32n
let segment_units = 16
let vout_low_held = 1.15
let on_from = 15n
let on_to = 20n
source benches/measure/unit_low.ctl
echo "unit_r_low_kohm = $&unit_r_low_kohm"
.endc
.end
