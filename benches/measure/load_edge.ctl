*ng_script
* Load edge figures

* Needs edge_at, before_from, final_from, final_to and band_share as vectors, after a transient
* that saved v(vout). Settling is the last time after the edge that VOUT lies outside the band
* around its final mean, so a limit cycle wider than the band never counts as settled.
meas tran vout_before avg v(vout) from=$&before_from to=$&edge_at
meas tran vout_final avg v(vout) from=$&final_from to=$&final_to
meas tran vout_low min v(vout) from=$&edge_at to=$&final_from
meas tran vout_high max v(vout) from=$&edge_at to=$&final_from
let droop_v = vout_before - vout_low
let overshoot_v = vout_high - vout_before

* Find the last time outside the band
let outside = abs(v(vout) - vout_final) gt (band_share * vout_final)
let last_outside = vecmax(time * outside * (time gt edge_at))
let settle_us = 1e6 * (last_outside gt edge_at) * (last_outside - edge_at)
