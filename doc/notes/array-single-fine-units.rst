Single fine units and a released array
======================================

``ddr_array`` keeps its 128 units of W = 2.5 um and L = 0.18 um, now as 7 segments of 16 units,
15 single units and the dither unit. The single units replace the binary groups of 8, 4, 2 and 1,
since the controller now gives the code below 16 as a thermometer (``fine[0]`` first), so a step
of one code switches exactly one unit. Each single unit has its own NAND2 driver at the kit's
minimum width of 0.42 um, as the one-unit group had before.

The drivers are released by ``drive`` and not ``pd``. A NOR2 of ``pd`` and the inverted ``drive``
feeds the second input of all 23 NAND2 drivers, with the pull-down of the old ``pd`` inverter and
a series pull-up of twice its width. The code flip-flops have no reset, so with ``pd`` alone the
drivers would follow the old code for 60 to 70 ns after ``pd`` falls, until the controller has
loaded the preset on two CK_REF edges. ``pd`` still turns the drivers off on its own and holds
the discharge device as before. The subcircuit's pins are now in this order.

=============================  ============================================
Pins                           Use
=============================  ============================================
``vin vss vout``               supply, ground and output
``pd``                         power-down, drivers off and VOUT discharged
``drive``                      release from the controller
``en_s6`` .. ``en_s0``         segments of 16 units
``en_f14`` .. ``en_f0``        single units, a thermometer from ``en_f0``
``en_d``                       dither unit
=============================  ============================================

Figures
-------

The ``unitres`` bench gave the figures below from the schematic (``signoff sim
signoff/demi_droop.toml unitres --corner CORNER`` on commit e696454). The resistance is the worse
of -40 C and 85 C. The leakage row applies at ff alone, and the other corners are given for
comparison.

======  ==============  ===============  ==============  ============
Corner  unit_r          array_gate_edge  array_pd_leak   cout_value
======  ==============  ===============  ==============  ============
tt      2.29 kohm       0.18 ns          0.0015 uA       200 pF
ss      2.78 kohm       0.25 ns          0.0003 uA       224 pF
ff      1.99 kohm       0.16 ns          0.61 uA         177 pF
======  ==============  ===============  ==============  ============

The bench switches a 16-unit segment only. In an ad-hoc deck on the same schematic at ss, -40 C
and 1.62 V, the gate of a single unit fell in 0.14 ns and rose in 0.26 ns (10 to 90 %), and
``drive`` reached that gate in 0.69 ns. With ``pd``, ``drive`` and every enable high, the
release node stayed below 0.1 mV and the gates of a segment and a single unit stayed at VIN.

The planted fault ``tests/faults/array_short_units.patch`` was drawn again against the new sheet
and still shortens two segments to L = 0.15 um. In a patched copy, ``unitres`` at ff gave
4.38 uA, which fails array_pd_leak (3 uA). With the controller synthesised from the RTL of commit
61c2ef4 (``make ctrl-cells``, 2611 kit cells), ``signoff sim signoff/demi_droop.toml pdcurrent
--corner ff`` on commit a80f8df gave 1.32 uA of power-down current against 10 uA, with
``ddr_vi_pair`` and ``ddr_vco_pair`` from their extracted layout and the other blocks from their
schematics.
