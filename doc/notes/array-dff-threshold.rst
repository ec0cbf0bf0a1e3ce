Flip-flop resolves slowly at the slow corner
============================================

The first ``ddr_dff`` was a transmission-gate master-slave flip-flop of standard
devices only. At ss, -40 C and 1.62 V its worst resolve time in the ``dff`` bench was
2.3 ns, and each halving of the data-to-clock offset added about 320 ps, which is a
regeneration time constant near 460 ps. The standard thresholds there are 0.85 V
(nfet_01v8) and 0.86 V (pfet_01v8), so a latch that sits at its trip point near
0.8 V has both devices in weak inversion and almost no gain.

The master loop now uses nfet_01v8_lvt and pfet_01v8_lvt (L = 0.35 um), the clock
inverters use nfet_01v8_lvt pull-downs, the data input drives the master pass gate
directly, and the slave hangs on the output of the plain forward inverter rather than
on the clocked one. The worst resolve time at ss fell to 0.74 ns (``dff`` bench,
schematic with wire-load estimates). The low-threshold devices raise the flip-flop's
power-down leakage from 0.13 uA to 0.33 uA at ff and 85 C (ad-hoc run).
