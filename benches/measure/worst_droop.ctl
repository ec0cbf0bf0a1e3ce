*ng_script
* Worst droop over rest phases

* Needs droop_v and worst_droop (0 before the first phase) as vectors.
let worst_droop = worst_droop + (droop_v - worst_droop) * (droop_v gt worst_droop)
