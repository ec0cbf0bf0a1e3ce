Release settling on the extracted sense core
============================================

The ``release`` bench releases the load from 8 to 1 mA in 0.5 us at 1 us. The settling time is
the last time after the edge that VOUT lies outside 2 % of its mean over 5 to 6 us, and the row
release_settle holds it to 4 us at every corner.

Cause
-----

On the extracted sense core the row misses at ff with 5.00 us, the end of the run. With the
enables saved, the run at commit 7416d80 shows a limit cycle at 1 mA and not a slow recovery. From
2 us on, the code swings between 2 and 4 units with a period of about 190 ns, and VOUT between
1.334 and 1.465 V (96 mV peak to peak over 5 to 6 us), so VOUT leaves the 28 mV band twice in every
cycle. The bench that rests at 8 mA before the edge (commit 3b500b2) shows the same cycle, with
VOUT between 1.339 and 1.454 V over 5 to 6 us.

At ff and 1 mA the code rests near 3.4 units, and one unit carries about 0.3 mA, a third of the
load. Near a 40 mV error the beat period is about 10 REF cycles, where g(P) gives only 0.07 unit a
quarter, so the proportional term sets the loop gain. With KP of 16 unit-cycles scaled by
min(code, 4)/4 it gives 1.2 to 1.6 units at the second change of a narrow quarter, several times the
array's own conductance at that code, and the sense lag of the drawn V-I pair (59 ns at ff) takes
the rest of the phase. The same cycle appears at 2 mA in the wake from VIN (see Wake from VOUT at
VIN with the widest trim skew). At 5 mA the array's conductance is five times larger and the
regulate bench stays quiet, and at 0.1 mA the scale of p by the code keeps the term small.

Attempts
--------

Each attempt changes only the parameters that ``rtl/ddr_ctrl_cosim.v`` passes to the controller.
Each figure comes from ``signoff sim signoff/demi_droop.toml BENCH --corner X`` on the commit
named, with the extracted layout of ddr_vi_pair and ddr_vco_pair and the other leaf cells from their
schematics. The first attempt ran the release bench as it was then, with the load ramped in after
the wake, and the others the bench that rests at 8 mA before the edge (see Release overshoot on the
extracted sense core).

================================== ======== ========== ========================== ==========
p in unit-cycles by code           Settle   Overshoot  Light-load ripple, ff / ss Commit
                                   ff       ff         (0.1 mA)
================================== ======== ========== ========================== ==========
16 x min(code, 4)/4, kept          5.00 us  147.2 mV   22.7 mV / met, CI bbf79da  3b500b2
16 x min(code, 8)/8                0.77 us  151.3 mV   26.4 mV / 35.3 mV          143c8ce
21.3 x min(code, 6)/8              1.91 us  120.8 mV   22.0 mV / not run          1bce213
8 x min(code, 2)/2                 0.82 us  131.3 mV   22.5 mV / 10.3 mV          231e4b6
================================== ======== ========== ========================== ==========

The first attempt let p grow with the code up to 8 units instead of 4. It stopped the cycle at
1 mA, but it halved p at a code of 0 to 2 as well, and the light-load ripple then missed at ff and
at ss. At 0.1 mA the term damps the loop rather than driving it, so p must stay where it was below
a code of about 2. The second attempt (cap at 6) kept more of the term at a low code. It met the
light load at ff, but at 1 mA at ff VOUT still left the band until 2.9 us, so the cycle was only
just damped. Its light load at ss was not run.

The third attempt keeps p as before at a code of 0 to 2 and holds it at 8 unit-cycles from a code
of 2 on, half of the former full term. At ff the code stays at 3 from 1.8 us on with the dither
near 45 %, and VOUT lies within 1.378 and 1.408 V over 5 to 6 us. Every row that it was checked
against stayed met:

================================ ======== ====================================== ==========
Bench                            Corner   Figure                                 Limit
================================ ======== ====================================== ==========
regulate                         ff       1.389 V, ripple 9.3 mV                 25 mV
lightload                        ff       1.382 V, ripple 22.5 mV                25 mV
lightload                        ss       1.385 V, ripple 10.3 mV                25 mV
loadstep (settle)                tt       0.47 us                                4 us
wakestep                         ss       128.1 mV                               200 mV
release                          tt, ss   0.76 and 0.78 us, 137.3 and 130.1 mV   4 us, 200 mV
wakehigh                         ff       0.13 us                                5 us
================================ ======== ====================================== ==========

It is not kept, because the full term carries the droop. The loadstep droop, which already
missed, rose from 217 to 308.6 mV at tt, from 274 to 365.1 mV at ss and from 211 to 291.5 mV at
ff (commit 231e4b6, the two worst rest phases of each corner). The loop model builds the
controller with the defaults of ``rtl/ddr_ctrl.sv``, so its droop would no longer match the
transistors at ff either. The wake row and regulate at tt were not run with it.

The conflict is between corners. At ff a code of 3 to 7 carries 1 to 2 mA and wants half the
term, while at tt the droop starts from a rest code of 5 and needs all of it, and the controller
sees only the code. The lever that serves both is the sense lag, which the drawn V-I pair raised
to 40 to 59 ns against 20 ns (see Sense lag of the extracted core). Less delay in the loop leaves
more phase for the full term at 1 mA at ff, so the sense lag is the next lever to try, and
release_settle stays open until it has been tried.
