Sense lag of the extracted V-I pair
===================================

Since the loop and block benches simulate the extracted ``ddr_vi_pair``, ``senselag`` misses the
20 ns of the sense_lag row at every corner. The runs below were made with
``signoff sim signoff/demi_droop.toml senselag --corner CORNER`` (extracted ``ddr_vi_pair``, the
other cells from their schematics), at commit 0d4a487 with the divider capacitor of 87 fF and
at commit 8491dcc with the 119 fF trial of the note "Divider compensation short at the low MIM
corner". The schematic of ``ddr_vi_pair`` at ss printed 20.0 ns with 87 fF.

+--------+--------------------------+---------------------------+
| Corner | lag_ns (small), 87 fF    | lag_ns (small), 119 fF    |
+========+==========================+===========================+
| tt     | 31.3 (24.2)              | 23.6 (16.0)               |
+--------+--------------------------+---------------------------+
| ss     | 36.6 (20.1)              | 28.3 (16.0)               |
+--------+--------------------------+---------------------------+
| ff     | 33.0 (32.1)              | 24.1 (16.9)               |
+--------+--------------------------+---------------------------+

The worst step is again the one from 1.25 back to 1.40 V, which recovers from the floor. Below
the floor the OUT head rises until the throttle stops it, and on the way back it has to slew down
over that gap before the rise copy conducts again, so every femtofarad on ``head_out`` adds to the
lag. The extraction puts 26.5 fF of wire on ``head_out`` and 27.4 fF on
``i_out``, and the largest single parts are couplings to their REF twins (9.3 fF from
``head_out`` to ``head_ref`` and 8.9 fF from ``i_out`` to ``i_ref``), because the interleaved
mirror rows run both nets side by side. The extraction also adds 13 fF to ``div_out``, so with
87 fF a step on the tap lands about 8 % short at tt, 15 % at ff and about right at ss. The 119 fF
capacitor makes it land high instead, which also speeds the floor recovery, and that is the
change between the two columns.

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
every wire on both nets still leaves 19.4 ns at tt, which fits the note "Sense lag of the
extracted core": the rest sits on ``floor_out``, and its fix (a catch for ``floor_out`` and a
redraw of ``ddr_vi_pair``) is the one to make. That redraw should also keep ``head_out`` and
``i_out`` short and put a grounded track between each of them and its REF twin. These runs were
made with the schematic of ``ddr_vco_pair`` as it stood at commit 510c601.
