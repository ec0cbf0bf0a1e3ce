Load step from light load
=========================

The lightload bench steps the load back from 0.1 to 8 mA in 0.5 us at 5 us. In ``.ci/run`` on a
clean clone of commit 6a921db, VOUT did not hold at any corner: the array lagged the ramp, and
the bench's ideal current load pulled VOUT below 0 V (about -0.6 V at ff and -3 V at ss, datasheet
curve data of that run) before the loop caught up. The lightload_droop row is a stretch row, so
this gates nothing, but the loop fails its function there.

The cause is the step law. At 0.1 mA the code rests at zero or one unit, and every step is the
code times g(P) with the code floored at one unit, so the code needs many quarters to reach the
tens of units that 8 mA needs.

Not fixed. The candidates are a larger code floor in the step product only while the gap is short
(large error), or a step that saturates at a fixed number of units once two changes come close
together. Either must keep the light-load ripple row, which the code floor of one unit was chosen
for (note "Light-load limit cycle of the step law"). The datasheet tells users to keep at least
1 mA on VOUT ahead of a large step.
