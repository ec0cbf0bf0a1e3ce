*ng_script
* Sampler clock to output

* Needs supply as a vector, after a transient that saved v(ck) and v(q), where q rises after the
* second rising clock edge and falls after the third. clock_to_q is the slower of both, in ns.
let half = supply/2
meas tran edge_rise when v(ck)=$&half rise=2
meas tran edge_fall when v(ck)=$&half rise=3
meas tran q_rise when v(q)=$&half rise=1 from=$&edge_rise
meas tran q_fall when v(q)=$&half fall=1 from=$&edge_fall
let delay_rise = q_rise - edge_rise
let delay_fall = q_fall - edge_fall
let clock_to_q = 1e9 * ((delay_rise gt delay_fall)*delay_rise + (delay_rise le delay_fall)*delay_fall)

* Stop where an edge is missing
set found = "$?&clock_to_q"
if $found ne 1
  echo "Error: clock to q: an edge of the clock or of q is missing"
  quit 1
end
