Sense lag of the extracted V-I pair
===================================

Since the loop and block benches simulate the extracted ``ddr_vi_pair``, ``senselag`` misses the
20 ns of the sense_lag row at every corner. The runs below were made with
``signoff sim signoff/demi_droop.toml senselag --corner CORNER`` (extracted ``ddr_vi_pair``, the
other cells from their schematics). The first column has the first divider capacitor of 87 fF,
the second the 119 fF of the note "Divider compensation short at the low MIM corner". The
schematic of ``ddr_vi_pair`` at ss printed 20.0 ns with 87 fF.

+--------+--------------------------+---------------------------+
| Corner | lag_ns (small), 87 fF    | lag_ns (small), 119 fF    |
+========+==========================+===========================+
| tt     | 31.3 (24.2)              | 23.6 (16.0)               |
+--------+--------------------------+---------------------------+
| ss     | 36.6 (20.1)              | 28.3 (16.0)               |
+--------+--------------------------+---------------------------+
| ff     | 33.0 (32.1)              | 24.1 (16.9)               |
+--------+--------------------------+---------------------------+

The worst step is again the one from 1.25 back to 1.40 V, which recovers from the floor. While
the OUT head is above its rest level, the rise diode carries nothing, and the head slews back with
the converter current alone. The extraction puts 26.5 fF of wire on ``head_out`` and 27.4 fF on
``i_out``, and the largest single parts are couplings to their REF twins (9.3 fF from
``head_out`` to ``head_ref`` and 8.9 fF from ``i_out`` to ``i_ref``), because the interleaved
mirror rows run both nets side by side. The extraction also adds 13 fF to ``div_out``, which made
the 87 fF divider capacitor short at every corner and explains most of the change between the two
columns.

Ad-hoc variants of the extracted netlist at tt, with the 119 fF capacitor, gave:

+------------------------------------------------------+----------------+
| Extracted ddr_vi_pair                                | lag_ns (small) |
+======================================================+================+
| as extracted                                         | 23.6 (16.0)    |
+------------------------------------------------------+----------------+
| the two couplings moved to ground on both sides      | 21.9 (16.5)    |
+------------------------------------------------------+----------------+
| the two couplings removed                            | 21.2 (14.2)    |
+------------------------------------------------------+----------------+
| no wire capacitance on ``head_out`` or ``i_out``     | 19.4 (12.6)    |
+------------------------------------------------------+----------------+

Most of the loss is the load on the two OUT nets, and the coupling adds about 1 ns. Removing
every wire on both nets still leaves 19.4 ns at tt, so a layout change alone can't restore the
margin at ss. The fix needs both of the following in ``ddr_vi_pair``, which is drawn and whose
sizes are frozen, so neither has been made:

- Route ``head_out`` and ``i_out`` as short as the rows allow, with a grounded track between each
  and its REF twin.
- Speed up the recovery from the floor, for example with fewer throttle units, so that the OUT
  head stops closer to its rest level. The note "Slow recovery from the raised floor" gives the
  lag on the schematic for 5, 7 and 14 units. This has not been tried on the layout.
