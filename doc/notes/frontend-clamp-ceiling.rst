Clamp ceiling uncertain near VIN
================================

The ceiling of ``ddr_vi_pair`` subtracts three times an excess current from the OUT output. The
excess is a one-unit copy of the rise diode less a fixed sink, so above the ceiling the slope of
the output current is the mismatch of the rise copy, the ceiling copy and the excess mirror,
and that slope is integrated over the whole range up to VIN. In a mismatch run of the converter
pair alone at tt (20 samples, an ad-hoc deck with the ring input diodes as loads, schematic),
i_OUT/i_REF with VOUT at VIN spread from 0.91 to 1.48. A ratio below 1 reads VOUT as low, so a
wake from VOUT near VIN could drive the code up and hold VOUT there.

Two fixes were tried on the schematic and dropped.

- A series limiter (five units biased from the REF head) on the rise diode and on its copy made
  the ceiling flat, with the ratio at VIN from 1.24 to 1.53, but the limiter works in triode at
  rest, so the rest currents of the two converters spread from 4.4 % to 7.6 % (one sigma), and
  the mean ceiling rose with the limiter's output conductance.
- PMOS units of 1/1 or 2/1 um in place of 1/0.5 um cut the rest-current spread to 3.0 and 2.8 %,
  but the larger head capacitance took the worst ``senselag`` step at ss to 20.0 and 26.8 ns,
  against the row's 20 ns.

The clamp keeps its structure, with the ceiling lowered to 1.2 of the rest current, and the
array now discharges VOUT in power-down through a 0.42/1 um NMOS, so a wake starts with VOUT
near 0 V, where the floor sets the reading and does not depend on a subtraction. Within the range
that the loop reaches (the release overshoot is held to 200 mV), the excess is small. The
``vcopair`` row fout_high_trimmed holds f_OUT/f_REF at VOUT = 1.60 V to at least 1.05 for every
mismatch sample at its found trim.
