switch array figures with a gate that never moves, which must fail

* expect Error: switch array: figures found 10011

.include switch_array_stand_in.spice
xon stand_in_array delay_on=40n delay_off=40n fall=0.2n rise=0.4n

.control
save vin vout en_s6 xon.gate_s6 cap i(vout) i(vleak_supply) i(vramp)
tran 5p 32n
let supply = 1.8
let segment_units = 16
let vout_held = 1.40
let on_from = 15n
let on_to = 20n
let leak_from = 15n
let leak_to = 30n
let ramp_from = 10n
let ramp_to = 20n
source benches/measure/switch_array.ctl
echo "gate_delay_ns = $&gate_delay_ns"
echo "gate_edge_ns = $&gate_edge_ns"
.endc
.end
