Sense lag measurement
=====================

``benches/senselag.sp`` steps VOUT through 10 ohm from 1.40 to 1.55, 1.25, 1.40, 1.37 and back to
1.40 V, 180 ns apart with 100 ps edges, and sources the measurement from
``benches/measure/sense_lag.ctl``. It times every rising edge of ``tap0`` and ``ck_ref``,
takes f_OUT/f_REF once per OUT cycle at the middle of that cycle, and reports for each step the time
from the VOUT edge until the ratio has covered 90 % of its change. The change runs from the mean
over the 50 ns before the edge to the mean over the 50 ns before the next one. The bench prints
``lag_ns`` (the worst step) and ``lag_small_ns`` (the worse of the two 30 mV steps). When a ring stops, a vector is missing or a
step never reaches 90 %, it prints neither and ngspice exits with code 1.

Because every sample averages one OUT cycle, a lag below one cycle can't be resolved. You can check
the measurement with ``tclsh tests/senselag/known_answer.tcl``, which runs the deck's own
``.control`` section on an ideal ring pair whose f_OUT follows VOUT through a first-order lag with a
known tau per step, so the answer is 2.303 tau. It needs only ngspice.

| Case | Expected | Printed |
|---|---|---|
| tau 10 ns, every step | 23.0 ns | 24.3 ns, small 23.8 ns |
| tau 4 ns, every step | 9.2 ns | 10.8 ns |
| tau 10 ns on one step, 4 ns elsewhere, three positions | 23.0 ns on that figure | 22.7 to 23.7 ns |
| tau 0.1 ns (a step) | about half an OUT cycle | 6.5 ns, small 4.8 ns |
| OUT ring stopped | no figure, exit 1 | no figure, exit 1 |
| no tap 0 node | no figure, exit 1 | no figure, exit 1 |

The test passes within 2 ns, or within 3 ns of 4 ns for the step. The reading is 1 to 2 ns long,
because a cycle average sags below a fast exponential.

The first version counted the edges with the mean of a 0/1 vector times its length, which is not an
exact integer. At ss it came out a hair above 104, the sample loop ran once more than there were
edges, and ngspice stopped with an index error. The count is now rounded.

With the VOUT steps of the bench replaced by deeper ones (1.15 and 1.65 V) in an ad-hoc copy at ff,
ngspice aborted with ``munmap_chunk(): invalid pointer`` while filling the last entry of the REF
edge vector, after 389 measures. The same loop ran through with one spare entry in each edge
vector, and the bench keeps that spare entry. Its figures at tt, ss and ff did not change.
