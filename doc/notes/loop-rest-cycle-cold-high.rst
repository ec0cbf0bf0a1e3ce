Cycle at 1 mA at 1.98 V and -40 C
=================================

With VIN at 1.98 V and the die at -40 C, the slow corner's loop could cycle at a 1 mA rest by
several hundred mV, while it rested quietly at 5 mA and at the typical and fast corners. Only the
5 mA rows ran there in CI, and the load step and the wake once outside it.

What was seen
-------------

``signoff sim signoff/demi_droop.toml rest --corner X --at vdd=1.98 --at temp=-40`` on commit
1958e6f (extracted layout of ddr_vi_pair and ddr_vco_pair, schematics of the other leaf cells,
the controller's RTL in d_cosim). The rest bench wakes the macro with preset 4 and a 1 mA load
on from the start, and takes VOUT over 4 to 6 us.

============ ============================== ==================== ===================
Corner       Integration rule               VOUT over 4 to 6 us  Peak to peak
============ ============================== ==================== ===================
tt           Gear, 0.1 ns                   1.394 to 1.409 V     15.9 mV
ss           Gear, 0.1 ns                   1.287 to 1.619 V     331 mV
ff           Gear, 0.1 ns                   1.392 to 1.408 V     16.6 mV
ss           trapezoidal, 50 ps             1.391 to 1.408 V     16.8 mV
============ ============================== ==================== ===================

The same deck with the trapezoidal rule rested, so at ss both a quiet rest and the cycle hold at
1 mA, and which one the wake reaches depends on its trajectory. In a scratch copy outside the
repository with kit cells (clkbuf_4 and buf_2) on CK_REF, A and B in place of the 3 fF pin
estimates, the trapezoidal rule rested too (18.2 mV). The 8 to 1 mA release at ss, 1.98 V, -40 C settled to 2 % in 2.44 us with 148 mV of
overshoot, so the release bench does not show the cycle; in the 1 to 8 mA step at ss there, the
loop rang after the step and drooped 472 mV (note "Block benches at the crossings").

The bench ``rest`` now runs with Gear's rule, and its rows ``rest_1ma_low_cold_high`` and
``rest_1ma_high_cold_high`` hold VOUT inside 2 % of 1.40 V at tt, ss and ff at 1.98 V and
-40 C. The release runs there too, in ``release_settle_cold_high`` and
``release_overshoot_cold_high``.

Cause
-----

At 1.98 V and -40 C one switch unit carries about 240 uA at ss, so the 1 mA rest code is about
4 units, and p, scaled by min(code, 4)/4, is whole there. At the short beat periods of a large
error the kick is KP / P units with P down to 2 cycles for a change of both bits, up to 10 units
or 2.4 mA. A down kick larger than the code switched the array off, VOUT fell at the load's full
rate through the loop's latency, the beat ran at the clamp, and the next up kick was again the
largest that the table gives: a relay, with the code between 0 and about 11. At ss the sense
gain is highest and the rings slowest (CK_REF near 106 MHz), so each cycle of latency is longest
there. At 5 mA the code is about 21 and the same kick is a quarter of it.

The droop needs the opposite: in a 1 to 8 mA step the code must grow several times over from the
same rest code, and the up kick is a large share of what it gains before the minimum.

Attempts
--------

Each attempt ran on transistors with ``signoff sim`` at one corner per run, on the netlists of
commit 1958e6f with one change to the RTL.

1. p scaled by min(code, 8)/8 (P_CAP 8, P_SHIFT 3). The rest at ss, 1.98 V, -40 C held 9.9 mV,
   but the droop rose to 224 and 281 mV at tt and ff (211 and 218 before) and to 541 and 516 mV
   at tt and ss at 1.98 V and -40 C, with the minimum 460 and 611 ns after the step. Not kept.
2. The same with KP 24. The release at ss, 1.98 V, -40 C overshot by 236 mV against 200, and the
   droop was 214 and 246 mV at tt and ff. Not kept.
3. A down kick takes at most half of the code (DOWN_BOUND), an up kick stays whole. Kept. A down
   kick of a quarter of the code held the rest at ss to 18.8 mV and was not needed.

With attempt 3:

========================================= ================================ ==================
Run at 1.98 V, -40 C                      Before (commit 1958e6f)          After
========================================= ================================ ==================
rest, Gear, tt / ss / ff, peak to peak    15.9 / 331 / 16.6 mV             15.6 / 17.5 / 18.2
                                                                           mV
rest at ss with a 1.5 mA, 100 ns load     not run                          12.2 mV
pulse at 2 us, Gear, 4 to 6 us (scratch
deck outside the repository)
release at ss: settling, overshoot        2.44 us, 148 mV                  2.27 us, 148 mV
load step droop, tt / ss / ff             251 / 472 / 226 mV (79512ff)     265 / 223 / 238 mV
load step settling, tt / ss / ff          0.80 / 1.67 / 0.66 us (79512ff)  0.68 / 2.83 / 2.12 us
========================================= ================================ ==================

At ss the step no longer rings at 8 mA, and the rest returns from a pulse that pulls VOUT well
outside the band. The light-load ripple at ff was 17.0 mV (``lightload --corner ff``).

``.ci/run`` on a clean clone of commit ab8ddc7 printed the same rest figures, and the release at
1.98 V and -40 C settled in 1.01, 2.27 and 0.84 us with 116, 148 and 141 mV of overshoot at tt,
ss and ff, and the wake at 2 mA there took 0.25, 0.24 and 0.20 us (``wake --corner X --at
vdd=1.98 --at temp=-40``; 0.24, 0.52 and 0.21 us on commit 79512ff). Every row met before is
still met. At tt, ss and ff the droop row gave 230, 246 and
209 mV, against 211, 246 and 218 mV on commit e31db43. The controller's setup slack through the
stock flow fell from -9.470 to -12.687 ns at the slow corner and from +0.239 to -0.751 ns at the
fast one, since the bound's compare and select sat between the accumulator's adders and the
applied code's adder. The bound is now taken against the registered code, beside those adders
(note "Fast corner setup slack lost to the down kick's bound").

The loop model (``make model-trials MODEL_BLOCKS=drawn_core``, trials ``rtl_*``) did not show
this cycle in any trial without the bound, even with four times the sense tau (``rtl_lag_4``,
release at ss, 1.98 V, -40 C settled in 2.32 us): it misses it as it missed the 5 mA one (note
"Oscillation at 5 mA at 1.98 V and -40 C"). Its droop with the bound (trial ``rtl_bound``) is
204, 284 and 222 mV at tt, ss and ff and 234, 272 and 274 mV at 1.98 V and -40 C, against 204,
284, 222, 233, 236 and 274 mV without it.

Open point: with the bound and four times the sense tau (trial ``rtl_bound_lag_4``) the model's
release at ss, 1.98 V, -40 C settled to 2 % only after 4.08 us, past the 4 us of the row, where
the same trial without the bound settled in 2.32 us. With the measured tau it settled in 1.10 us
(``rtl_bound``), and the transistors in 2.27 us. The waveform of that trial was not examined.
