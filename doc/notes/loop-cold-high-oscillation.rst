Oscillation at 5 mA at 1.98 V and -40 C
=======================================

The loop benches ran at tt, ss and ff alone, and ff pairs 1.98 V with 85 C. No closed loop ran
with VIN at 1.98 V and the die at -40 C, where two things are largest together: the current of
one switch unit and the gain of the sense path. There the loop oscillated at 5 mA.

What was seen
-------------

``signoff sim signoff/demi_droop.toml regulate --corner X --at vdd=1.98 --at temp=-40`` on
commit 54a56ee (extracted layout of ddr_vi_pair and ddr_vco_pair, schematics of the other leaf
cells, the controller's RTL in d_cosim) gave, over 4 to 6 us at 5 mA:

====== ============ ==============
Corner Mean VOUT    Peak to peak
====== ============ ==============
tt     1.416 V      467 mV
ss     1.396 V      9.0 mV
ff     1.400 V      23.3 mV
====== ============ ==============

The rows ``vout_mean_5ma_cold_high`` and ``ripple_5ma_cold_high`` now run this case at every
corner with the limits of the 5 mA rows.

Cause
-----

The block figures that the model bench measured at the same conditions show the two gains. A
unit carries 0.58 V / 2.17 kohm = 267 uA at tt, 1.98 V, -40 C, against 175 uA at tt and 79 uA
at ss (``unitres``). K_V/f0 is 2.66, 2.90 and 2.58 /V at tt, ss and ff at 1.98 V and -40 C,
against 2.28, 2.75 and 2.24 /V at the three corners (``ccorange``). The proportional term was
KP x w / gap = KP / P units, that is KP x (K_V/f0) x error, down to the deadband, and it was
counted in whole units once the code passed 4. Its loop gain therefore grows with the unit
current and the sense gain, and at tt, 1.98 V, -40 C it left no phase margin with the 10 to
12 ns sense tau and the sampling and output delays. The step, a share of the code, carries a
current that follows the load and not the unit, so it is not the cause.

The droop needs the opposite. In a 1 to 8 mA step the beat runs at the floor clamp, P is 2 to 7
cycles, and the kick is a large share of what the code gains before the minimum. Halving KP on
the loop model removed the oscillation and raised the worst droop over eight rest phases by 109
to 173 mV at tt, ss and ff (trial ``kp_8`` below).

Fix
---

The proportional term keeps KP / P up to KP_KNEE = 6 cycles and falls as KP x KP_KNEE / P^2
beyond, as the step falls beyond P_KNEE. Near rest its gain falls, while at short periods it is
unchanged. KP rises from 16 to 20 unit-cycles, which the model showed to lower the droop again
without bringing the oscillation back.

A second change followed from the model's droop at ss. In a droop the sampled beat at the clamp
can step two quarters every other REF cycle. The term decayed at the width of the state entered,
so with the 1/P^2 law it fell to a quarter of the kick or less in each idle cycle between two
such changes. After a change of both bits it now decays at the width of that change
(DOUBLE_DECAY) and is cleared at the narrow state's timeout.

Model trials
------------

``make model-trials MODEL_BLOCKS=drawn_core MODEL_TRIALS="NAME ..."`` runs each trial at the six
block sets copied from the model bench on commit 54a56ee. The droop is the worst of the eight
rest phases, the ripples are over 4 to 6 us, and the release settles to 2 % after 8 to 1 mA. The
cold_high columns are at 1.98 V and -40 C. A sense tau of twice the measured one stands for the
longer tail that the transistors' sense path has.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 18 10 12

   * - Trial
     - Change
     - Droop, mV: tt, ss, ff, then tt, ss, ff at 1.98 V, -40 C
     - 5 mA ripple, mV: the same six
     - 0.1 mA ripple, worst, mV
     - Release settling, worst, us
   * - ``base``
     - KP 16, p linear down to the deadband (commit 54a56ee)
     - 219 333 229 264 306 205
     - 13 4 21 92 19 9
     - 15
     - 5.00
   * - ``kp_8``
     - KP 8
     - 328 506 346 332 613 248
     - 8 5 14 9 15 15
     - 16
     - 4.96
   * - ``cap_8``
     - p scaled by min(code, 8)/8
     - 250 333 316 307 423 247
     - 13 6 20 95 93 117
     - 17
     - 1.04
   * - ``cap_32``
     - p scaled by min(code, 32)/32
     - 413 490 469 608 1284 373
     - 11 2 9 9 9 9
     - 206
     - 1.54
   * - ``knee_6``
     - KP_KNEE 6
     - 232 343 256 218 377 186
     - 6 3 9 9 9 9
     - 12
     - 1.07
   * - ``knee_10``
     - KP_KNEE 10
     - 220 348 272 245 404 165
     - 6 3 9 9 9 9
     - 17
     - 1.37
   * - ``knee_6_kp_20``
     - KP_KNEE 6, KP 20
     - 204 321 222 233 236 222
     - 5 3 11 9 9 9
     - 12
     - 1.10
   * - ``knee_6_kp_24``
     - KP_KNEE 6, KP 24
     - 223 299 275 291 464 246
     - 5 3 11 9 9 9
     - 13
     - 4.96
   * - ``knee_6_kp_20_double``
     - KP_KNEE 6, KP 20, DOUBLE_DECAY (now in the RTL)
     - 204 284 222 233 236 274
     - 5 3 11 9 9 9
     - 14
     - 1.31
   * - ``base_lag_2``
     - base, sense tau doubled
     - 255 370 290 264 423 364
     - 13 5 9 34 81 117
     - 28
     - 5.00
   * - ``knee_6_kp_20_lag_2``
     - KP_KNEE 6, KP 20, sense tau doubled
     - 250 335 279 356 389 260
     - 5 3 9 9 9 9
     - 12
     - 1.13
   * - ``knee_6_kp_20_double_lag_2``
     - the RTL's law, sense tau doubled
     - 250 335 279 356 389 260
     - 5 3 9 9 9 9
     - 13
     - 1.13

A release settling time of 5.00 us is the end of the run: the loop still cycled at 1 mA. Scaling
p by the code over a wider range cured the 5 mA case at some crossings but broke the light load
and the droop, since the code is small exactly where the kick matters most. The knee alone
cured every 5 mA case and the release, and KP 20 brought the droop back near where it was,
while KP 24 made the release cycle again at ss, 1.98 V, -40 C. With the sense tau doubled the
old law cycled at every cold, high-supply corner, and the new law held 9 mV.

Transistor results
------------------

Before: ``.ci/run`` on a clean clone of commit ce0398b for the rows at tt, ss and ff (worst over
the three corners), and the runs of commit 54a56ee above for 1.98 V and -40 C, whose controller is
the same. After: ``signoff sim signoff/demi_droop.toml BENCH --corner X`` on commit 79512ff, one
run per bench and corner, with the same netlists. ``.ci/run`` on a clean clone of commit e31db43
printed the same figures for every row of the table.

============================== ======================= ===========================================
Row                            Before                  After
============================== ======================= ===========================================
ripple_5ma_cold_high           467 mV (tt), 9.0 (ss),  10.3 mV (tt), 8.9 (ss), 9.2 (ff)
                               23.3 (ff)
vout_mean_5ma_cold_high        1.416 V (tt), 1.396     1.400 V (tt), 1.399 (ss), 1.398 (ff)
                               (ss), 1.400 (ff)
ripple_5ma                     12.6 mV (tt)            7.6 mV (tt), 2.7 (ss), 9.2 (ff)
release_settle                 5.00 us (ff), cycling   0.81 us (tt), 0.75 (ss), 1.00 (ff)
lightload_ripple               22.7 mV (ff)            15.3 mV (tt), 7.6 (ss), 17.3 (ff)
wake                           0.79 us (ff)            0.25 us (tt), 0.25 (ss), 0.30 (ff)
wake_from_vin                  5.97 us (ff)            0.13 us (ff)
droop                          217 mV (tt), 274 (ss),  211 mV (tt), 246 (ss), 218 (ff)
                               211 (ff)
settle                         0.55 us (ss)            0.47 us (tt), 0.54 (ss), 0.55 (ff)
droop_loaded_wake              118 mV (ss)             119 mV (ss)
release_overshoot              147 mV (ff)             106 mV (tt), 123 (ss), 143 (ff)
model droop (model bench)      217 mV (tt), 296 (ss),  203 mV (tt), 280 (ss), 221 (ff)
                               216 (ff)
============================== ======================= ===========================================

The release to 1 mA and the wake from VIN no longer cycle, so their rows left the open items. The
model's droop lies within 4, 14 and 2 % of the transistors' at tt, ss and ff. Without the decay
after a change of both bits (commit 6320a15) the transistors gave the same droop, but the model
gave 311 mV at ss, 27 % above them, because at ss its beat fell into pairs of quarters every other
cycle at the two rest phases of the bench, where the transistors' beat crossed one quarter every
cycle.

Open points
-----------

- The model still rings less than the transistors: at tt, 1.98 V, -40 C it cycled by 92 mV where
  the transistors cycled by 467 mV.
