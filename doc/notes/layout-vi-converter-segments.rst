Converter segments lower KVCO at the slow, hot crossing
=======================================================

The layout of ``ddr_vi_pair`` splits each 3/4 um lvt converter into four parallel segments of
0.75/4 um for the ABBA over BAAB quad. LVS merges them back into one 3 um device, but the
simulation of the extracted netlist keeps four narrow devices. In the kit's models the threshold,
and its shift at the process corners, grow as the width shrinks, so four 0.75 um segments carry
less current than one 3 um device at the same gate voltage.

The table compares ``signoff run signoff/ddr_vi_pair.toml`` (extracted ``ddr_vi_pair``, the
other cells as schematics) with ``signoff sim signoff/ddr_vi_pair.toml ccorange --schematic``
(every cell as a schematic). f0 is the REF ring at VOUT = 1.40 V.

========== ================= ================= ============ ============
Point      KVCO, schematic   KVCO, extracted   f0, schem.   f0, extr.
========== ================= ================= ============ ============
tt, -40 C  426.7 MHz/V       395.0 MHz/V       153.9 MHz    137.3 MHz
tt, 85 C   352.4 MHz/V       334.0 MHz/V       161.8 MHz    146.8 MHz
ss, -40 C  310.3 MHz/V       280.4 MHz/V       108.6 MHz    92.3 MHz
ss, 85 C   264.3 MHz/V       249.6 MHz/V       130.6 MHz    114.3 MHz
ff, -40 C  559.6 MHz/V       536.7 MHz/V       196.0 MHz    181.8 MHz
ff, 85 C   429.7 MHz/V       417.5 MHz/V       182.6 MHz    172.9 MHz
========== ================= ================= ============ ============

The kvco row needs at least 250 MHz/V, so the extracted layout misses it by 0.4 MHz/V at ss,
1.62 V and 85 C.

To find the cause, that crossing was run on two edited copies of the extracted netlist, given to
signoff through ``extracted``. With each converter's four segments replaced by one 3/4 um device
and every parasitic kept, it printed 263.2 MHz/V and 131.2 MHz, so the wiring costs about
1 MHz/V. With the resistors renamed from the fixed-width ``res_high_po_0p35`` that Magic extracts
to the schematic's ``res_high_po``, the figures did not move, because the kit's fixed-width
resistor calls the same model with W = 0.35 um.

The fix lies in the schematic, whose sizes are frozen for the layout. Drawing the converter
there as the four 0.75 um segments that the layout has, and restoring the current with the
converter or degeneration size, would make the schematic and the extracted netlist agree.

The schematic now draws each converter as four separate 0.9/4 um segments, as the layout has
them. Four 0.75 um segments in the schematic lowered f0 at ss from 115 to 98 MHz and the KVCO at
ss and 85 C to 253 MHz/V; with 0.9 um segments the same ``ccorange`` run at ss printed 108 MHz and
269 MHz/V (schematic, ``signoff sim signoff/demi_droop.toml ccorange --corner ss``).
