Ring offset spread from a small input diode
===========================================

A first cut of the faster ring used L = 0.5 um on its NMOS side, with a 0.5/0.5 um input diode.
The ``vcopair`` mismatch run at tt then printed an untrimmed offset of up to 117 mV, and one sample
of 20 stayed at 31.7 mV after the search because both trim codes ran out. The input diode is a
single small device whose error reaches every starve device of its ring, so it set most of the
spread. An ad-hoc run over 20 seeds, which measured f_OUT/f_REF with both inputs at 1.40 V, gave a
standard deviation of 12.7 % of f with that diode, 8.6 % with the NMOS side at L = 0.75 um, and
6.6 % for the cells before the lag was cut. Shorter PMOS ring devices or converter units moved it
by about 1 % each, within the scatter of 20 seeds.

The ring's NMOS side is now at L = 0.75 um, and the trim capacitor unit went from 1 x 1 to
1.3 x 1.3 um, so each trim step is about 1.8 % of f0 and the two 4-bit codes together span about
+-28 %. The ``vcopair`` mismatch run of the schematic then printed untrimmed offsets up to 142 mV
(standard deviation 35 mV) and trimmed ones up to 6.6 mV. Note that its worst sample ended with
trim_out at 0 and trim_ref at 14, one step from the end of its range. The trimmed figure is above half
a step (about 4 mV) because the search moves trim_ref once and does not try its neighbours.
