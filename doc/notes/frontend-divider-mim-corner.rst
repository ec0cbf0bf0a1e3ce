Divider compensation short at the low MIM corner
================================================

A tap of ``ddr_divider_pair`` follows a VOUT step at once only while the MIM capacitor across the
upper part of its ladder is 4/3 of the capacitance on the tap. That capacitance is mostly the
converter's gate, which does not move with the kit's MIM corner, while a 3.15 x 3.15 um unit of
cap_mim_m3_1 is 16 % below nominal at cap low and 18 % above it at cap high. With the first
capacitor of 4 such units (87 fF) a step therefore landed about 7 % short at cap low, and the
rest of it followed the 137 kohm ladder with a time constant near 20 ns.

At the crossing of slow transistors, -40 C and 1.62 V with low resistors and capacitors
(``slow_low_passives`` in benches/crossings.toml), ``make crossings`` on the schematics printed
lag_ns = 25.3 ns against the 20 ns of the sense_lag row. The worst step was the one from 1.25
back to 1.40 V, which recovers from the floor of ``ddr_vi_pair``, and the two 30 mV steps took
16.6 and 17.0 ns. The same bench at ss, where the capacitor is high, printed 20.0, 13.3 and
12.7 ns. In an ad-hoc copy of the crossing run with the MIM units enlarged to give 87 fF at cap
low, the worst step took 20.9 ns. The short compensation thus cost about 4 ns, and the rest is
the floor recovery of the converter, which is slower with low degeneration resistance.

Each upper capacitor is now 5 units of 3.3 x 3.3 um (119 fF, 1.37 times the balance at
nominal). By the 65 fF estimate of the tap side, a step now lands about 6 % high at cap low,
13 % at tt and 19 % at cap high, and then relaxes with the ladder's time constant. Both ladders keep the same
capacitor, so the REF and OUT taps stay matched, and the pair takes 109 um2 of MIM in place of
79 um2. The ad-hoc copies of the crossing run gave the worst step below (schematic, senselag).

+-------------------------------------------+---------------------------+
| Upper capacitor, times the nominal 87 fF  | lag_ns, slow_low_passives |
+===========================================+===========================+
| 1.0 (first cut)                           | 25.3                      |
+-------------------------------------------+---------------------------+
| 1.2                                       | 20.7                      |
+-------------------------------------------+---------------------------+
| 1.3                                       | 18.3                      |
+-------------------------------------------+---------------------------+
| 1.37 (5 units of 3.3 x 3.3 um)            | 17.0                      |
+-------------------------------------------+---------------------------+
| 1.4                                       | 16.1                      |
+-------------------------------------------+---------------------------+

Note that the extracted ``ddr_vi_pair`` adds 8 fF of wire to ground and 5 fF of coupling on
``div_out``, so on the layout the first capacitor was already about 5 % short at tt.
