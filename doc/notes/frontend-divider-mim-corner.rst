Divider compensation short at the low MIM corner
================================================

A tap of ``ddr_divider_pair`` follows a VOUT step at once only while the MIM capacitor across the
upper part of its ladder is 4/3 of the capacitance on the tap. That capacitance is mostly the
converter's gate, which does not move with the kit's MIM corner, while a 3.15 x 3.15 um unit of
cap_mim_m3_1 is 16 % below nominal at cap low and 18 % above it at cap high. With the capacitor
of 4 such units (87 fF) a step therefore lands about 7 % short at cap low, and the rest of it
follows the 137 kohm ladder with a time constant near 20 ns. The extracted ``ddr_vi_pair`` adds
8 fF of wire to ground and 5 fF of coupling on ``div_out``, so on the layout the capacitor is
already about 5 % short at tt.

Failure at the crossing
-----------------------

At the crossing of slow transistors, -40 C and 1.62 V with low resistors and capacitors
(``slow_low_passives`` in benches/crossings.toml), ``make crossings`` on the schematics at commit
0d4a487 printed lag_ns = 25.3 ns against the 20 ns of the sense_lag row. The worst step was the
one from 1.25 back to 1.40 V, which recovers from the floor of ``ddr_vi_pair``, and the two 30 mV
steps took 16.6 and 17.0 ns. The same bench at ss, where the capacitor is high, printed 20.0, 13.3
and 12.7 ns. In an ad-hoc copy of the crossing run with the MIM units enlarged to give 87 fF at
cap low, the worst step took 20.9 ns. The short compensation thus costs about 4 ns, and the rest
is the floor recovery of the converter, which is slower with low degeneration resistance.

Trial of a larger capacitor
---------------------------

Ad-hoc copies of the crossing run with a larger upper capacitor on both ladders gave the worst
step below (schematic, senselag).

+-------------------------------------------+---------------------------+
| Upper capacitor, times the nominal 87 fF  | lag_ns, slow_low_passives |
+===========================================+===========================+
| 1.0 (as drawn)                            | 25.3                      |
+-------------------------------------------+---------------------------+
| 1.2                                       | 20.7                      |
+-------------------------------------------+---------------------------+
| 1.3                                       | 18.3                      |
+-------------------------------------------+---------------------------+
| 1.37 (5 units of 3.3 x 3.3 um, 119 fF)    | 17.0                      |
+-------------------------------------------+---------------------------+
| 1.4                                       | 16.1                      |
+-------------------------------------------+---------------------------+

With 5 units of 3.3 x 3.3 um (commit 8491dcc) every crossing met the row on the schematics
(13.2, 13.0, 17.0 and 10.7 ns). By the 65 fF estimate of the tap side, a step then lands about
6 % high at cap low, 13 % at tt and 19 % at cap high, and relaxes with the ladder's time
constant. The CI corners were rerun with ``signoff sim signoff/demi_droop.toml BENCH --corner
CORNER`` (extracted ``ddr_vi_pair``, the other cells from their schematics) at commits 0d4a487
(87 fF) and 8491dcc (119 fF). Each loop bench runs one rest phase, and "not run" marks a run that
did not fit in the time.

CITABLE

The larger capacitor shortens the sense lag at every corner and lowers the droop at the bench's
rest phase, but it raised the 5 mA ripple at ff from 7.0 to 17.6 mV, one run each. That is still
inside the 25 mV row, but the ff loop is the one closest to oscillation on the loop model, and a
faster sense path raises its gain at high frequency. The
vcopair mismatch run at tt met every row except ring_mismatch (8.57 % one sigma), and the first
five samples at 87 fF gave the same untrimmed errors within 0.4 %, so that miss does not come
from the divider.

The capacitor therefore stays at 87 fF, and the sense_lag row stays missed at slow_low_passives.
The fix that would be made is the 119 fF capacitor together with a look at the ff ripple on the
loop model and a rerun of regulate at ff over several rest phases, or the faster floor recovery
in ``ddr_vi_pair`` that the note "Sense lag of the extracted V-I pair" proposes.
