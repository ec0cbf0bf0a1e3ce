*ng_script
* Switch array figures

* Needs supply, segment_units, vout_held and the windows on_from, on_to, leak_from, leak_to,
* ramp_from and ramp_to as vectors, after a transient that saved v(vin), i(vout), v(en_s6),
* v(xon.gate_s6), i(vleak_supply), i(vramp) and v(cap). The segment drives VOUT from VIN while
* en_s6 is high, and the gate falls when the enable rises. A missing crossing or vector stops
* ngspice with exit code 1, so that no figure is printed.

* Resistance of one unit in the segment
meas tran segment_current avg i(vout) from=$&on_from to=$&on_to
meas tran vin_on avg v(vin) from=$&on_from to=$&on_to

* Driver delay, enable 50 % to gate 50 %, both edges
let half = supply/2
meas tran en_rise when v(en_s6)=$&half rise=1
meas tran gate_fall when v(xon.gate_s6)=$&half fall=1
meas tran en_fall when v(en_s6)=$&half fall=1
meas tran gate_rise when v(xon.gate_s6)=$&half rise=1

* Gate edge, 10 % to 90 %, both edges
let low = 0.1*supply
let high = 0.9*supply
meas tran fall_start when v(xon.gate_s6)=$&high fall=1
meas tran fall_end when v(xon.gate_s6)=$&low fall=1
meas tran rise_start when v(xon.gate_s6)=$&low rise=1
meas tran rise_end when v(xon.gate_s6)=$&high rise=1

* Power-down leakage, and the charge into the output capacitor on the ramp
meas tran leak_current avg i(vleak_supply) from=$&leak_from to=$&leak_to
meas tran ramp_current avg i(vramp) from=$&ramp_from to=$&ramp_to
meas tran cap_start find v(cap) at=$&ramp_from
meas tran cap_end find v(cap) at=$&ramp_to

* Work out the figures, the worse of both edges for delay and edge
let unit_r_kohm = (vin_on - vout_held) / (segment_current / segment_units) / 1000
let delay_on = gate_fall - en_rise
let delay_off = gate_rise - en_fall
let gate_delay_ns = 1e9 * ((delay_on gt delay_off)*delay_on + (delay_on le delay_off)*delay_off)
let fall_time = fall_end - fall_start
let rise_time = rise_end - rise_start
let gate_edge_ns = 1e9 * ((fall_time gt rise_time)*fall_time + (fall_time le rise_time)*rise_time)
let pd_leak_ua = -1e6 * leak_current
let cout_pf = 1e12 * (-ramp_current) * (ramp_to - ramp_from) / (cap_end - cap_start)

* Stop where a measure failed, one digit for each figure
set found = "$?&unit_r_kohm$?&gate_delay_ns$?&gate_edge_ns$?&pd_leak_ua$?&cout_pf"
if $found ne 11111
  echo "Error: switch array: figures found $found of 11111"
  quit 1
end
if segment_current le 0
  echo "Error: switch array: no current from the segment into VOUT"
  quit 1
end
if cap_end le cap_start
  echo "Error: switch array: the capacitor did not charge on the ramp"
  quit 1
end
