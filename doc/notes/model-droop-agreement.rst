Model droop against transistors
===============================

The loop model (``model/ddr_loop_model.sv``) runs the controller RTL in Icarus around a
real-number loop: a first-order sense lag, a ring law through measured points, two sampled
taps, the switch array, the 1 ohm source and the output capacitor. ``benches/model.tcl`` runs the
block benches at the same corner first and passes their figures in:

=================================== ===================================== =========
Model figure                        Printed by                            Bench
=================================== ===================================== =========
f0, rest ratio, KVCO, clamp ratios  f0_mhz, rest_ratio, kvco_mhz_per_v,   ccorange
                                    fmin_ratio, fmax_ratio
Tap duty cycles and spacing         tap0_duty_pct, tap2_duty_pct,         ccorange
                                    tap_spacing
Quiescent current                   iq_ua                                 ccorange
Ring ratio near 1.25 and 1.55 V     ratio_low, vout_low_v, ratio_high,    senselag
                                    vout_high_v
Sense lag                           lag_small_tau_ns (as tau)             senselag
Unit resistance at 1.40 and 1.15 V  unit_r_kohm, unit_r_low_kohm          unitres
Output capacitance                  cout_pf                               unitres
=================================== ===================================== =========

The load step starts from the same rest phases as ``benches/loadstep.sp`` at that corner, read
from the bench itself together with its preset code, and the model reports the worse droop as
``droop_v``. A resting beat is moved into the target state one boundary at a time, each leg after
the controller has timed out, and the step starts once the controller has timed out in the target
state, with the beat trimmed to 0.8 of the state. A beat that turns faster than one turn in 128
REF cycles is kicked into the target state from the state before it and stepped at once, as the
bench does with a turning beat.

What the model missed
---------------------

The model drooped 204 mV at ss against 274 mV on transistors. Three causes were found.

The array's headroom. The model drove the array as a resistor of the unit resistance at
VOUT = 1.40 V. At ss (1.62 V, -40 C) a unit has only 0.22 V across it at rest, and at the bottom
of the droop, near 1.15 V, its resistance is 3.58 kohm instead of 2.78 kohm, 29 % higher (17 % at
tt and 12 % at ff). The linear model therefore gave the code that stops the droop far more current
than the transistors carry, and the droop stopped early. ``unitres`` now also holds a segment at
VOUT = 1.15 V (``unit_r_low_kohm``), and the model lets the unit conductance fall linearly with
headroom through the two points, which is the square law in triode, held at its peak beyond it.

The controller law. The model's own parameter defaults were still those of the first cut
(KP 2048 in plain units, code floor 4), while ``rtl/ddr_ctrl.sv`` runs KP 4096 scaled by
min(code, 4)/4 with a code floor of 1. The model now takes the RTL's values.

The rest phase. The model kicked the OUT phase 0.75 us ahead of the step and took the worst of
20 kicks, without knowing which state and prior direction the controller held.

With the ss block figures of the run below and the two ss rest phases, the model drooped 204 mV
with none of the changes, 171 mV with the controller law, 167 mV with the tap figures and the
224 pF output capacitor as well, and 247 mV with the array's headroom on top. The headroom alone is
the cause at ss. The rest offset of the ring pair (f_OUT/f_REF of 1.016 at VOUT = VREF at ss)
moves the droop by a few millivolts, and it sets the model's rest point: the mean VOUT of the model
at 5 mA reads 1.389 V at ss, within the 1.389 to 1.391 V that the transistors give over the
corners.

Figures
-------

Model figures are from ``signoff sim signoff/demi_droop.toml model --corner X`` on commit 5b681cb,
with the extracted layout of ddr_vi_pair and ddr_vco_pair and the schematics of the other leaf
cells. Transistor droops are from the ``.ci/run`` of commit bbf79da on the same netlists.

====== ============= ============= ============ ===============================
Corner Transistors   Model         Model error  Model droop per rest phase
====== ============= ============= ============ ===============================
ss     274 mV        250 mV        -9 %         11 down 240 mV, 10 up 250 mV
tt     217 mV        245 mV        +13 %        11 up 245 mV, 10 up 201 mV
ff     211 mV        239 mV        +13 %        11 up 239 mV, 01 up 217 mV
====== ============= ============= ============ ===============================

The model's efficiency at 8 mA is 97.5 % at ss, 96.2 % at tt and 94.8 % at ff, set by the
quiescent current.

Gating row and planted fault
----------------------------

The row ``model_vout_mean_light`` holds the model's mean VOUT at 0.1 mA at ss to the
specification's 1.40 V +- 45 mV. It reads 1.382 V. The planted fault
``tests/faults/double_degeneration.patch`` doubles the OUT converter's degeneration. Applied to a
clone of commit 5b681cb, built with ``make netlists layout`` and run with the same command at ss,
ccorange printed a rest ratio of 0.888 and KVCO of 222 MHz/V (1.016 and 260 MHz/V without it),
and the model's mean VOUT at 0.1 mA read 1.462 V, which fails the row.

A row on the model's droop would not catch this slip. The OUT ring's rest offset lifts VOUT by
about 48 mV, which narrows the array's headroom and raises the code at rest, and the droop fell
from 250 to 214 mV. With KVCO alone (commit 4614c67, before the model took the rest ratio) the
droop rose from 247 to 271 mV, which is within the spread between rest phases.

Event times
-----------

The model bench and the load step bench both print, for each rest phase, the first change of
(A, B), the first code move and the droop minimum in ns from the start of the load edge
(``first_change_PHASE_ns``, ``first_move_PHASE_ns`` and ``minimum_PHASE_ns``). The model takes
(A, B) as the samplers take it at each REF edge, and the bench takes the sampler outputs. At tt the
model bench on commit 24a8e5d and ``signoff sim signoff/demi_droop.toml loadstep --corner tt`` on
commit d0eba93 (the controller of commit 61c2ef4, extracted layout of ddr_vi_pair and ddr_vco_pair)
gave:

====== ============= ======== ============ ========================
Phase  Figure        Model    Transistors  Note
====== ============= ======== ============ ========================
11 up  first change  65.4 ns  67.5 ns
11 up  first move    72.7 ns  82.3 ns
11 up  minimum       182.2 ns 89.6 ns
11 up  droop         198 mV   187 mV
10 up  first change  14.5 ns  61.2 ns      not placed on transistors
10 up  first move    65.4 ns  83.2 ns
10 up  minimum       160.4 ns 97.9 ns
10 up  droop         217 mV   199 mV
====== ============= ======== ============ ========================

On the placed phase the first change agrees within 2 ns and the first move within 10 ns, but the
transistor loop reaches its minimum 7 ns after the first move, where the model takes another
110 ns at about the same depth.

Open points
-----------

The model's sense lag is one pole from the 90 % time of the 30 mV steps of ``senselag``. On the
extracted core that time is not set by the early response. At ff the ring ratio covers about 70 %
of a small step in 15 ns and then wanders by several percent of the step for the next 100 ns, so
the 90 % point comes at 59 ns (tau 25.6 ns) and at 57 ns at tt (tau 24.6 ns). A least-squares fit
of one pole to the sampled ratios of both small steps gives 15 ns at ff, 9.5 ns at tt and 10.5 ns
at ss (9.8 ns from the 90 % time). These fits come from a copy of ``senselag`` on commit 7416d80
that printed its samples. With the fitted poles the model of commit 5b681cb drooped 181 mV at tt
and 252 mV at ff, so the agreement at those corners does not improve, and its 5 mA run at ff still
cycles (321 mV peak to peak against 6 to 13 mV on transistors, 420 mV with the pole of the 90 %
time). A 10 ns pole at ff gave 9 mV on commit 4614c67. The model therefore still lacks what damps the transistor
loop at ff, and the 5 mA and light-load figures of the model are not to be trusted there.

The model now takes its tau from the time to 63.2 % of the same steps and its ring law from
measured points, and it no longer cycles at 5 mA at ff (model-ff-ringing). The figures above are
from the model before that change.
