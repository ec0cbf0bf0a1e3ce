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

Copies made with the kit's mult share one mismatch draw, so the schematic overstated the spread of
every unit group. The unit groups of ``ddr_vi_pair`` and the bias copies of ``ddr_vco_pair`` are now
separate instances, and the same ``vcopair`` run printed an untrimmed offset spread of 26.5 mV
(one sigma) in place of 36.2 mV. About half of what remains sits in the converters: their rest
currents alone spread by 4.4 to 5.4 % (one sigma) in a mismatch run of the converter pair,
mostly from the 1/0.5 um PMOS mirror units, whose larger versions slow the sense path (see
frontend-clamp-ceiling). The rest sits in the ring's single input diode and its copies. The
row ring_mismatch (untrimmed f_OUT/f_REF error, at most 2 % one sigma) stays open, with 7.5 % in
the last run, and the trim range was widened instead (see frontend-trim-search).
