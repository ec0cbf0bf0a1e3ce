Switch units at minimum length leak too much
============================================

The first unit was a pfet_01v8 of L = 0.15 um and W = 2.1 um (two fingers), sized for
2.74 kohm at ss, 85 C and 1.62 V. With its gate at VIN and VOUT held at 0 V, the 128
units drew 13.3 uA at ff, 85 C and 1.98 V, over four times the 3 uA that the array and
its drivers may take in power-down. Nearly all of it is drain-induced subthreshold
current, which falls steeply with length: 3.5 uA at L = 0.16 um and 0.3 uA at
L = 0.18 um (ad-hoc ngspice runs, schematic devices alone).

The units now use L = 0.18 um and W = 2.5 um. The ``unitres`` bench gives 0.59 uA for
the whole ``ddr_array`` in power-down at ff, and a unit resistance of 2.78 kohm at ss
and -40 C, which is the worst temperature, since the threshold rise outweighs the
mobility gain at 1.62 V of gate drive (2.66 kohm at ss and 85 C). All figures are
from the schematic.
