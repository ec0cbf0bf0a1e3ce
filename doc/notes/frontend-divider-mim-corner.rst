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
510c601 printed lag_ns = 25.3 ns against the 20 ns of the sense_lag row. The worst step was the
one from 1.25 back to 1.40 V, which recovers from the floor of ``ddr_vi_pair``, and the two 30 mV
steps took 16.6 and 17.0 ns. At ss, where the capacitor is high, ``signoff sim
signoff/demi_droop.toml senselag --corner ss --schematic`` printed 20.0, 13.3 and 12.7 ns. In an ad-hoc copy of the crossing run with the MIM units enlarged to give 87 fF at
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

+---------------------------+--------+---------+---------+--------------------------+--------------+
| Bench and figure          | Corner | 87 fF   | 119 fF  | Limit                    | Met (119 fF) |
+===========================+========+=========+=========+==========================+==============+
| senselag lag_ns           | tt     | 31.3    | 23.6    | at most 20 ns            | no           |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| senselag lag_ns           | ss     | 36.6    | 28.3    | at most 20 ns            | no           |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| senselag lag_ns           | ff     | 33.0    | 24.1    | at most 20 ns            | no           |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep droop_v (mV)     | tt     | 155.2   | 146.1   | at most 200 mV           | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep droop_v (mV)     | ss     | 211.3   | 196.7   | at most 200 mV           | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep droop_v (mV)     | ff     | 129.8   | 113.7   | at most 200 mV           | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep settle_us        | tt     | 0.55    | 0.54    | at most 4 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep settle_us        | ss     | 0.48    | 0.54    | at most 4 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| loadstep settle_us        | ff     | 0.56    | 0.54    | at most 4 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate vout_mean_v      | tt     | not run | 1.3913  | 1.355 to 1.445 V         | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate vout_mean_v      | ss     | not run | 1.3924  | 1.355 to 1.445 V         | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate vout_mean_v      | ff     | 1.3928  | 1.3912  | 1.355 to 1.445 V         | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate ripple_pp_v (mV) | tt     | not run | 9.2     | at most 25 mV            | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate ripple_pp_v (mV) | ss     | not run | 5.0     | at most 25 mV            | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| regulate ripple_pp_v (mV) | ff     | 7.0     | 17.6    | at most 25 mV            | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| release settle_us         | tt     | not run | 0.58    | at most 4 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| release settle_us         | ss     | not run | 0.69    | at most 4 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| release settle_us         | ff     | 3.96    | 4.06    | at most 4 us             | no           |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| wake wake_us              | tt     | not run | 0.24    | at most 5 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| wake wake_us              | ss     | not run | 0.29    | at most 5 us             | yes          |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| wake wake_us              | ff     | not run | not run | at most 5 us             | not run      |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| quiescent iq_ua           | tt     | not run | not run | at most 350 uA           | not run      |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| pdcurrent iin_ua          | ff     | not run | not run | at most 10 uA            | not run      |
+---------------------------+--------+---------+---------+--------------------------+--------------+
| psrr psrr_db              | tt     | not run | not run | at most -20 dB (stretch) | not run      |
+---------------------------+--------+---------+---------+--------------------------+--------------+

The larger capacitor shortens the sense lag at every corner and lowers the droop at the bench's
rest phase, but it raised the 5 mA ripple at ff from 7.0 to 17.6 mV, and it took the release
settling at ff from 3.96 to 4.06 us, over the 4 us of the release_settle row. The ff loop is the
one closest to oscillation on the loop model, and a faster sense path raises its gain at high
frequency. The vcopair mismatch run at tt met every row except ring_mismatch (8.57 % one sigma),
and the first five samples at 87 fF gave the same untrimmed errors within 0.4 %, so that miss
does not come from the divider.

A milder capacitor of 5 units of 3.15 x 3.15 um (109 fF, 1.25 times nominal), in a copy of the
netlists, gave 19.5 ns at slow_low_passives (schematic) and a 5 mA ripple of 7.0 mV at ff with a
mean of 1.392 V (extracted ``ddr_vi_pair``), the same as with 87 fF. Its other CI figures were not
run.

The capacitor therefore stays at 87 fF, and the sense_lag row stays missed at slow_low_passives.
The fix that would be made is the 109 fF capacitor, once release at ff and the other loop benches
hold with it at tt, ss and ff. Its margin at the crossing is small against the one OUT cycle that
the bench resolves, so the faster floor recovery in ``ddr_vi_pair`` that the note "Sense lag of
the extracted V-I pair" proposes is the lasting fix.
