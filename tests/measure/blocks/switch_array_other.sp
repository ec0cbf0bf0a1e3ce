switch array figures, the on edge slower

.include switch_array_stand_in.spice
xon stand_in_array delay_on=0.25n delay_off=0.1n fall=0.4n rise=0.2n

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

* Compare with the known answers
if abs(unit_r_kohm - 2.5) lt 0.01
  echo "check unit resistance = pass"
else
  echo "check unit resistance = fail $&unit_r_kohm"
end
if abs(gate_delay_ns - 0.25) lt 0.005
  echo "check gate delay = pass"
else
  echo "check gate delay = fail $&gate_delay_ns"
end
if abs(gate_edge_ns - 0.32) lt 0.005
  echo "check gate edge = pass"
else
  echo "check gate edge = fail $&gate_edge_ns"
end
if abs(pd_leak_ua - 1.8) lt 0.01
  echo "check leakage = pass"
else
  echo "check leakage = fail $&pd_leak_ua"
end
if abs(cout_pf - 100) lt 1
  echo "check capacitance = pass"
else
  echo "check capacitance = fail $&cout_pf"
end
.endc
.end
