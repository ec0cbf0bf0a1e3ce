*ng_script
* Entry into a fixed band around a target

* Needs edge_at, target_v and band_share as vectors, after a transient that saved v(vout).
* The entry is the last time after the edge that VOUT lies outside the band, so a VOUT that
* leaves the band again, or never enters it, counts up to the end of the run.
let outside = abs(v(vout) - target_v) gt (band_share * target_v)
let last_outside = vecmax(time * outside * (time gt edge_at))
let entry_us = 1e6 * (last_outside gt edge_at) * (last_outside - edge_at)
