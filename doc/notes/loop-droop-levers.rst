Droop and light-load levers
===========================

The controller turns a short beat period into a large step and holds near rest. Two things
pull against each other. The 1 to 8 mA droop wants gain as soon as the beat speeds up, and the
light load wants little gain, because at 0.1 mA one unit carries several times the load current
(0.29 mA at ff against 0.08 mA at ss). The levers of the plan were tried on the loop model, each
judged on five figures at the three corners, and the chosen setting was then run on transistors.

Chosen setting
--------------

The proportional term is scaled by the code and capped: p = KP x w / gap x min(code, 4) / 4,
with KP = 16 unit-cycles and the code floor of the step and p products at 1 unit. Above 4 units
of code the term is 16 unit-cycles in every corner, twice the first cut's, which carries the
droop. Below 4 units it falls in proportion to the code, so at 0.1 mA (code 0 to 1) it is a
quarter or less, and the loop no longer overshoots a whole unit. The step law keeps G_MAX at 1/16,
P_KNEE at 6 cycles and the 1/P^2 fall. The dither unit stays one whole unit (see
loop-fractional-dither).

The scale is the code of the cycle before the change, since the candidates of p are registered
a cycle ahead (``fresh_ahead_single``, ``fresh_ahead_double`` and ``decay_ahead``). The select
by A and B stays where it was, and the deepest path from A and B to the enable registers stays
at 44 simple gates (Yosys ``synth`` and ``abc -g`` to simple gates, before and after). The
generic cell count from ``make -f mk/ctrl.mk ctrl-synth`` rose from 1942 to 2308.

How the trials were run
-----------------------

Each trial is one entry of ``model/trials.tcl`` and runs with
``make -f mk/ctrl.mk model-trials MODEL_TRIALS=name``. It runs the loop model (the model with
``rtl/ddr_ctrl.sv`` inside) at ss, tt and ff with the block figures that
``signoff sim signoff/demi_droop.toml model --corner X`` printed on the schematics at commit
9ff8e4e, copied into the script:

====== ======== ============ ========= ========== ============== ============ =======
Corner f0 (MHz) KVCO (MHz/V) Clamp low Clamp high Sense tau (ns) Unit R (ohm) Iq (uA)
====== ======== ============ ========= ========== ============== ============ =======
ss     108.5    312.9        0.633     1.335      5.78           2775         160
tt     160.8    383.9        0.616     1.343      5.57           2287         237
ff     182.4    434.8        0.567     1.419      6.11           1990         331
====== ======== ============ ========= ========== ============== ============ =======

The droop is the worst of 20 rest phases, set by a kick of the OUT phase of 0 to 0.95 cycle
0.25 us before the 1 to 8 mA edge, each run stopped at 1.8 us. The ripple is the peak-to-peak
VOUT over 4 to 6 us at 5 mA (ramped in over 0.1 to 1.1 us), and after a release from 8 to
0.1 mA at 1 us (worst corner named). Every trial starts from the first cut (G_MAX 64/1024,
P_KNEE 6, 1/P^2, KP 8 unit-cycles in plain units, code floor 4, whole dither unit) and names
only what it changes. The figures are from the model, not from transistors.

Trials
------

======================================================= ======== ======== ======== ============ ============= =========================
Change from the first cut                               Droop ss Droop tt Droop ff Ripple 5 mA  Ripple 0.1 mA Trial
======================================================= ======== ======== ======== ============ ============= =========================
none                                                    156.6 mV 149.6 mV 155.1 mV 7.1 mV (ff)  55.7 mV (ff)  base
dither unit 1/2                                         157.2 mV 157.8 mV 129.8 mV 11.3 mV (tt) 47.8 mV (tt)  dither_half
dither unit 1/4                                         160.9 mV 152.2 mV 165.6 mV 1.7 mV (ff)  66.3 mV (ff)  dither_quarter
code floor 1                                            159.7 mV 149.2 mV 120.7 mV 7.0 mV (ff)  36.8 mV (ff)  floor_1
code floor 2                                            157.1 mV 152.0 mV 130.4 mV 7.1 mV (ff)  52.4 mV (ff)  floor_2
KP 4 unit-cycles                                        176.8 mV 180.3 mV 175.5 mV 7.0 mV (ff)  12.3 mV (ff)  kp_4
KP 16 unit-cycles                                       129.8 mV 125.6 mV 147.8 mV 15.5 mV (ff) 87.5 mV (ff)  kp_16
P_KNEE 8                                                157.2 mV 147.8 mV 136.0 mV 7.1 mV (ff)  58.4 mV (ff)  knee_8
P_KNEE 12                                               158.2 mV 155.1 mV 141.4 mV 7.1 mV (ff)  99.7 mV (ff)  knee_12
g falls as 1/P                                          154.6 mV 150.0 mV 141.4 mV 7.0 mV (ff)  82.4 mV (ff)  fall_1
g falls as 1/P, P_KNEE 4                                154.9 mV 148.3 mV 148.5 mV 7.1 mV (ff)  68.1 mV (ff)  fall_1_knee_4
G_MAX 1/8, P_KNEE 4                                     156.2 mV 153.7 mV 151.2 mV 10.6 mV (ff) 56.4 mV (ff)  gmax_128_knee_4
step of 1/16 of the code at the first change after rest 158.4 mV 160.8 mV 142.6 mV 46.1 mV (ff) 59.3 mV (ff)  first_step
KVCO x 1.5, P_KNEE 4, KP 5.3                            180.8 mV 141.0 mV 128.1 mV 7.6 mV (ff)  39.4 mV (ff)  kvco_1.5
sense lag x 0.5                                         145.9 mV 140.9 mV 127.4 mV 10.6 mV (ff) 22.7 mV (tt)  lag_half
sense lag x 2                                           175.3 mV 170.9 mV 159.5 mV 9.6 mV (ff)  64.0 mV (ff)  base_lag_2
output delay 0.3 ns (first cut 0.6 ns)                  155.8 mV 154.1 mV 141.1 mV 10.5 mV (ff) 50.6 mV (ff)  output_0.3
p x code/8                                              146.0 mV 161.0 mV 174.3 mV 16.1 mV (ff) 16.5 mV (ff)  p_code
p x code/8, KP 16                                       127.1 mV rings    rings    732 mV (ff)  50.0 mV (ff)  p_code_kp_16
p x min(code, 8)/8, KP 16, floor 1                      135.8 mV 150.1 mV 155.8 mV 15.3 mV (ff) 12.3 mV (ff)  cap_8_kp_16
p x min(code, 4)/4, KP 12, floor 1                      140.7 mV 151.6 mV 144.4 mV 13.1 mV (ff) 10.2 mV (ff)  cap_4_kp_12
p x min(code, 4)/4, KP 14, floor 1                      133.8 mV 131.7 mV 137.0 mV 14.4 mV (ff) 11.4 mV (ff)  cap_4_kp_14
**p x min(code, 4)/4, KP 16, floor 1**                  131.3 mV 127.2 mV 127.4 mV 17.4 mV (ff) 10.4 mV (ff)  cap_4_kp_16
the same, dither unit 1/2                               130.2 mV 142.5 mV 141.7 mV 12.3 mV (tt) 34.3 mV (tt)  cap_4_kp_16_dither_half
the same, G_MAX 3/64                                    129.0 mV 128.4 mV 131.4 mV 15.7 mV (ff) 11.4 mV (ff)  cap_4_kp_16_gmax_48
the same, G_MAX 1/32                                    191.3 mV 151.7 mV 138.2 mV 30.2 mV (ff) 18.1 mV (ff)  cap_4_kp_16_gmax_32
the same, sense lag x 2                                 139.3 mV 152.1 mV 145.9 mV 15.2 mV (ff) 10.5 mV (ff)  cap_4_kp_16_lag_2
the same, G_MAX 3/64, sense lag x 2                     135.9 mV 134.3 mV 175.6 mV 28.6 mV (ff) 9.9 mV (ff)   cap_4_kp_16_gmax_48_lag_2
======================================================= ======== ======== ======== ============ ============= =========================

What the trials show
--------------------

Only the proportional term moves the ss droop much. Raising KP from 8 to 16 unit-cycles in
plain units lowers it from 157 to 130 mV, but at ff and 0.1 mA the same term is about 3.5 times
the load current, and the light-load ripple rises to 88 mV. Scaling the term by the code (the
plan's code/8) fixes the light load but weakens the term at 1 mA where the code is small (3 to
6 units at tt and ff), so the tt and ff droops rise, and with KP 16 it rings at 5 mA at ff, where
the code of 17 makes it twice the plain term. The cap at 4 units keeps the full term wherever the
code is 4 units or more, that is at the start of every droop, and cuts it only at light load.

The step law itself barely moves the ss droop. At ss the load ramp needs about 1.7 units a
cycle, and the beat first changes 30 ns after the edge with VOUT already 40 mV low, so the droop
is mostly set before any gain acts. A larger G_MAX, a later knee or a 1/P fall changes the
droop by a few millivolts and raises the light-load ripple. A step at the first change after
rest breaks the deadband (see ctrl-first-change-step). KVCO x 1.5 with P_KNEE and KP scaled down
helps tt and ff but not ss, where the smaller KP costs more than the earlier changes gain. Half
the sense lag lowers every droop by 10 to 30 mV, which the model cannot reach from the
controller. A fractional dither unit makes the light load worse (see loop-fractional-dither).

G_MAX of 3/64 gave slightly lower figures than 1/16 with the chosen term, but with twice the
sense lag its 5 mA ripple at ff rose to 28.6 mV, against 15.2 mV with 1/16. The model has read
low against the transistors before, most likely from missing lag, so G_MAX stays at 1/16.
