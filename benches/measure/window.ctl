*ng_script
* VOUT mean, ripple and extremes over a window

* Needs window_from and window_to as vectors, after a transient that saved v(vout).
meas tran vout_mean_v avg v(vout) from=$&window_from to=$&window_to
meas tran ripple_pp_v pp v(vout) from=$&window_from to=$&window_to
meas tran vout_min_v min v(vout) from=$&window_from to=$&window_to
meas tran vout_max_v max v(vout) from=$&window_from to=$&window_to
