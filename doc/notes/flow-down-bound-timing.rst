Fast corner setup slack lost to the down kick's bound
=====================================================

The bound that holds a down kick to half of the code (note "Cycle at 1 mA at 1.98 V and -40 C")
took the controller's setup slack at the fast corner from met to missed, and lengthened the slow
corner's miss by about a third.

What was seen
-------------

``.ci/run`` on a clean clone of commit ab8ddc7 gave -12.687 ns of setup slack at
``ss_n40C_1v60`` and -0.751 ns at ``ff_n40C_1v95``, where commit 79512ff, before the bound, had
-9.470 and +0.239 ns (routed design). The locked row flow_setup_slack takes the worst slack over
both corners, and it already missed at the slow corner, so the fast corner's change raised no
failure. The flow bench now prints each corner's setup slack from the flow's per-corner report,
and the row flow_setup_slack_fast holds the fast corner alone to 0 ns or more; on commit
ecb0988 it missed at -0.751 ns.

Cause
-----

The bound was half of ``accumulator_next``. The compare of the proportional term against it and
the select of the bounded term sat in series after the accumulator's adders and before the
applied code's add or subtract, on the slowest path, from the gap register to the applied code's
``seg`` register.

Fix
---

The bound is half of the registered code. Each candidate p, the fresh kick of one or of both
bits and the decayed term, is compared with it straight from registers, beside the accumulator's
adders, and the select that picks p picks the bounded form of a down kick, so only that select
sits before the applied code's adder. Where a step down falls on the same edge, it takes at most
an eighth of the code (G_MAX is a sixteenth a quarter, a change of both bits two quarters), so
the applied code keeps at least three eighths of the registered code instead of half of the new
one. The controller bench's reference model bounds the kick by the accumulator held before the
edge.

Runs
----

Flow figures from ``signoff sim signoff/demi_droop.toml flow`` (routed design); the last column
from the same bench on commit ecb0988 with DOWN_BOUND set to 0 and nothing else changed.

================================= ================ ================ ================
Figure                            Bound on next    Bound on         No bound
                                  code (ecb0988)   registered code
                                                   (32dea72)
================================= ================ ================ ================
setup slack, slow corner          -12.687 ns       -9.836 ns        -9.397 ns
setup slack, fast corner          -0.751 ns        +0.090 ns        +0.286 ns
hold slack, slow / fast           +0.206 / +0.119  +0.201 / +0.027  +0.123 / +0.088
                                  ns               ns               ns
power at rest, 150 MHz, fast      1630 uW          1730 uW          1720 uW
power at rest, 250 MHz, fast      2710 uW          2880 uW          2870 uW
================================= ================ ================ ================

The worst path of commit 32dea72 still runs from the gap register to the applied code, into
``fraction``, with the accumulator's adders, the select and the applied code's adder in series.

Loop runs on transistors with ``signoff sim`` (extracted layout of ddr_vi_pair and ddr_vco_pair,
schematics of the other leaf cells, the RTL in d_cosim), on the tree of commit 32dea72 and, for
the load step, on commit ecb0988:

========================================== ==================== ====================
Run                                        Commit ecb0988       Commit 32dea72
========================================== ==================== ====================
rest at 1 mA, ss, 1.98 V, -40 C, peak to   17.5 mV (.ci/run,    15.4 mV
peak                                       commit ab8ddc7)
release at ss, 1.98 V, -40 C: settling,    2.27 us, 148 mV      1.17 us, 148 mV
overshoot                                  (.ci/run, ab8ddc7)
load step at tt, phase 11 up: droop        230.4 mV             202.5 mV
load step at tt, phase 10 up: droop        213.0 mV, placed     183.3 mV, not placed
========================================== ==================== ====================

``.ci/run`` on a clean clone of commit db40504 (the fix, with the load step bench given 60
minutes a run) ended with the same open rows as before, and with the same flow
figures as the table above. Its loop figures at tt, ss and ff, against ``.ci/run`` on a clean
clone of commit ab8ddc7 (bound on the next code):

========================================== ========================= =========================
Figure (tt, ss, ff)                        Commit ab8ddc7            Commit db40504
========================================== ========================= =========================
droop, worst of the two phases             230, 246, 209 mV          203, 246, 226 mV
rest phases held as asked at the step      2, 2, 2                   1, 2, 1
rest at 1 mA, 1.98 V, -40 C, peak to peak  15.6, 17.5, 18.2 mV       16.1, 15.4, 16.3 mV
release at 1.98 V, -40 C, slowest          2.27 us (ss)              1.17 us (ss)
settling
release at 1.98 V, -40 C, largest          148 mV (ss)               148 mV (ss)
overshoot
ripple at 5 mA, 1.98 V, -40 C              9.4 mV (worst)            8.9, 9.0, 9.1 mV
========================================== ========================= =========================

The load step bench did not place every phase it asked for on commit db40504. At tt the phase
10 up was not placed, as in the run on commit 32dea72 (183.3 mV). At ff the phase 11 up was held
at 0.37 of the state instead of 0.6 or more: the beat turned at about 7 MHz, and the bench timed
the step from a rate that the controller's own steps had changed by then; the droop there was
225.9 mV, and the phase 01 up, placed, gave 220.2 mV. The stretch row droop_phases_placed read 1
against 2 at tt and ff. The bench's placement was not changed here.

The load step at 1.98 V and -40 C, outside CI (``signoff sim signoff/demi_droop.toml loadstep
--corner X --at vdd=1.98 --at temp=-40`` on the tree of commit db40504), grew worse:

========================================== ========================= =========================
Figure (tt, ss, ff)                        Bound on the next code    Commit db40504
                                           (note "Cycle at 1 mA at
                                           1.98 V and -40 C")
========================================== ========================= =========================
droop, worst of the two phases             265, 223, 238 mV          345, 523, 245 mV
settling after the first phase's step      0.68, 2.83, 2.12 us       1.41, 3.71, 2.03 us
rest phases held as asked at the step      not recorded              1, 1, 1
========================================== ========================= =========================

At each of the three corners VOUT rang after the step at 8 mA, by up to about 200 mV: from 1.7
to 3.1 us at tt, from 1.0 to 4.8 us at ss, where it fell to 0.88 V at 2.6 us, and from 1.85 to
3.7 us at ff. The ringing at 8 mA there was already seen before the down kick's bound (472 mV at
ss on commit 79512ff); the settling times with the bound on the next code show a slow
recovery at ss and ff too. No row holds the load step at 1.98 V and -40 C, so CI does not see
it; the droop row in signoff/pending gives these figures. Its cause was not traced here.

The same run on commit 17c5501, which differs from db40504 only by the load step's 30 minutes,
stopped the load step at tt and ff at that time-out in its second phase: beside the other loop
benches on eight cores the two phases took just over 30 minutes.
