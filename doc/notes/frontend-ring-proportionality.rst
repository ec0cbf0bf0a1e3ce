Ring frequency not proportional to its input current
=====================================================

The first ring had an input diode of 1/2 um, starve sinks of 3/1 um and inverters of 1/0.15 and
0.5/0.15 um. Fed by an ideal current at 0.55, 1 and 1.45 times the rest current, a hand-written
copy of it at tt gave frequency ratios of 0.61 and 1.32, and the first ``ccorange`` run on the
schematic at tt printed a KVCO of 62 MHz/V with f0 at 90 MHz.

Two causes added up. The diode and the starve devices had different channel lengths, so their
current ratio moved with the bias, and the weak inverters took part of each edge that the starve
device should have set. The fix gives each mirror pair the same length (1 um for the NMOS side,
0.5 um for the PMOS side) and makes the inverters 2/0.15 and 4/0.15 um. The same copy then gave
0.56 and 1.38 at tt. The lengths have since gone down to 0.5 and 0.35 um (see
frontend-ring-bias-lag), still equal within each mirror.

Note that the exponent of f against I still moves with the corner: the copy gave 0.59 and 1.36 at
ss and 0.50 and 1.51 at ff. Low thresholds against a high VIN widen the input range over which
both inverter devices fight the starve current, and that range is widest at low current.
Low-threshold inverters made the ff case worse (0.48 and 1.52), so the ring keeps regular devices
and the clamp is narrowed instead (see frontend-clamp-ratios).
