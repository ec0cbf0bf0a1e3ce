Model ringing at 5 mA at ff
===========================

The loop model (``model/ddr_loop_model.sv``) turns the sensed VOUT into f_OUT/f_REF through a
ring law and a sense lag that the block benches measure at the same corner. Before commit 95cb531
the ring law was the line through the rest ratio with the KVCO that ``ccorange`` measures
between 1.38 and 1.42 V, cut off at the ratios it measures with VOUT at 0 V and at VIN, and the
sense lag was one pole of tau = ``lag_small_ns`` / 2.303 from ``senselag``. With the block
figures of the drawn core at ff, the model's 5 mA run cycled by 420 mV peak to peak, while the
transistors hold ``ripple_5ma`` at 12.6 mV, worst over the corners (``.ci/run`` on a clean clone
of commit 154c3ec, extracted layout of ddr_vi_pair and ddr_vco_pair).

Two things were wrong, and the first one makes the ring. The rings bend toward their clamps well
inside 100 mV of VREF, so a straight line out to the clamp levels at 0 V and VIN gives the
controller up to a third more beat rate on a large error than the transistors give it. The time to
90 % of a 30 mV step, from which the lag was taken, is set by a wobble of the ring ratio at the
beat rate, so it reads 1.6 to 5.5 times the time to 63 % of the step, where one pole gives 2.3
times, and it is not repeatable.

Unless a run is named otherwise, the model figures below come from
``signoff sim signoff/demi_droop.toml model --corner X`` with the extracted layout of
ddr_vi_pair and ddr_vco_pair and the schematics of the other leaf cells. The variants were run on
the same model with the block figures of the bench at commit 881703e, outside the bench.

What the cycle is
-----------------

At ff the cycle has a period of about 150 ns. VOUT swings from 1.20 to 1.59 V and the code from
10 to 27 units about the 17 that 5 mA needs, and f_OUT sits on one clamp or the other for much of
each half. The rest itself is stable. Held at 1.40 V for 300 ns with a code of 17 or 19 units and
then released, the model holds 9 to 20 mV. Released with a code a few units away (12, 15, 22 or
26 units), or started as the regulate bench starts it, it falls into the cycle. The cycle
therefore needs the large errors, where the controller steps 1/16 of the code every quarter.

Each candidate below was tried on the ff model from the regulate start and from the four released
codes. The figures are the 5 mA ripple over 4 to 6 us:

================================================== ========= =========================
Model at ff                                        Regulate  Released at 12, 15, 22,
                                                   start     26 units
================================================== ========= =========================
as it was (tau 25.6 ns, linear ring law)           420 mV    411, 417, 404, 515 mV
no dither unit                                     443 mV
output delay 0.3 ns in place of 0.6 ns             516 mV
unit as a plain resistor (r_unit_low = r_unit)     17.5 mV   15.7, 8.8, 8.7, 8.8 mV
sense tau 14.8 ns                                  299 mV    331, 85, 9.1, 324 mV
sense tau 13.7 ns                                  88 mV     335, 95, 86, 55 mV
sense tau 12.0 ns                                  9.2 mV    9.2, 9.1, 86, 76 mV
ring law from the VOUT sweep below, tau 25.6 ns    19.4 mV   78, 77, 75, 79 mV
linear law with the clamps at 0.77 and 1.20        379 mV    9.1, 67, 67, 379 mV
ring law of seven measured points (below)          21.7 mV   73, 9.2, 9.1, 9.0 mV
the same with tau 13.7 ns                          21.0 mV   9.1, 76, 9.0, 9.0 mV
================================================== ========= =========================

The unit current law is right. A DC sweep of one segment of the array at ff (the unitres netlist
of commit 881703e) gives an output conductance of 0.373 mS per unit at VOUT = 1.40 V against a
chord of 0.500 mS, and the model's square law through the two ``unitres`` points gives 0.377 mS.
A plain resistor holds the loop only because it overstates that damping by a third. The dither
unit and the output delay do not start the cycle. A shorter lag does not remove it either: near
12 ns some starts still fall into it. Every start with a measured ring law ends either at rest
(9 to 22 mV, about the 10 mV that one dither pulse adds) or in a slow hunt of 70 to 80 mV, and
none cycles across the clamps. Clamps moved in to where the rings flatten, with the line kept
straight up to them, still cycle, so what matters is that the gain falls off before the clamp.

The rings bend inside the clamps
--------------------------------

A copy of ``benches/fratio.sp`` stepped VOUT from 1.16 to 1.64 V in 20 mV steps at ff on the
extracted core of commit 881703e. Against it, f_OUT/f_REF of the old and the new model law:

====== =========== ========== ===============
VOUT   Transistors Old law    Seven points
====== =========== ========== ===============
1.16 V 0.751       0.693      0.764
1.20 V 0.758       0.693      0.766
1.26 V 0.772       0.693      0.784
1.30 V 0.801       0.777      0.841
1.34 V 0.883       0.866      0.899
1.40 V 1.001       1.001      1.001
1.46 V 1.135       1.135      1.094
1.50 V 1.187       1.223      1.143
1.54 V 1.200       1.223      1.192
1.60 V 1.205       1.223      1.206
====== =========== ========== ===============

The old law is right within 60 mV of VREF, but it reads 0.06 to 0.08 low from 1.26 V down, where
the droop and the cycle take VOUT, and 0.02 to 0.04 high from 1.50 V up. The model now
interpolates linearly between seven measured points:

============================================ =================================== =========
Point                                        Printed by                          Bench
============================================ =================================== =========
VOUT at 0 V and at VIN                       fmin_ratio, fmax_ratio              ccorange
1.38, 1.40 and 1.42 V                        rest_ratio, kvco_mhz_per_v          ccorange
about 1.25 V, settled after the large fall   ratio_low, vout_low_v               senselag
about 1.55 V, settled after the large rise   ratio_high, vout_high_v             senselag
============================================ =================================== =========

The ``senselag`` points are the means over the last 50 ns of its first two steps, which it
already runs, so the model bench takes no further simulation. Between 1.25 and 1.38 V and between
1.42 and 1.55 V the straight segments read up to 0.04 away from the sweep, on the soft side. The
model keeps its lag ahead of the ring law. On transistors the ratio reaches 90 % of the rise into
the ceiling in 9.5 ns and of the fall from the ceiling to the floor in 22.7 ns at ff, 2.4 times
as long (2.7 times at tt). One pole ahead of the clamp gives 2.35 and 2.9, and a pole behind it
gives the same time for both.

The sense lag
-------------

On the 30 mV steps of ``senselag`` the ring ratio covers about 75 % of the step in 14 ns at ff,
then swings about its final value by up to 15 % of the step with a period near 100 ns. That is
the beat period at 6 % off rest, as a pull between the two rings would give
(layout-vco-ring-coupling). The time to 90 % is the first time that swing reaches 0.9, so it
depends on the phase of the swing and not on the lag. The same ``senselag`` deck at ff on the
netlists of commit 881703e gave these figures run inside the model bench and run by ngspice
alone:

========================== ============ ============ ===========================
Run at ff                  Small step 3 Small step 4 Large steps 0 and 1 (90 %)
========================== ============ ============ ===========================
model bench, 90 % time     34.1 ns      59.0 ns      9.5 and 22.7 ns
ngspice alone, 90 % time   28.5 ns      20.6 ns      9.6 and 23.0 ns
model bench, 63.2 % time   13.5 ns      13.8 ns
ngspice alone, 63.2 % time 14.8 ns      12.7 ns
========================== ============ ============ ===========================

At tt the two small steps of one run gave 56.6 and 17.9 ns to 90 % and 10.2 and 10.5 ns to
63.2 %. The time to 63.2 % of the change is one time constant of a first-order lag. Between the
two kinds of run its mean over the two small steps moved by 0.1 ns at ff, 0.8 ns at tt and 2.7 ns
at ss, where the worse 90 % time moved by 7.5 ns. ``senselag`` now also prints that mean as
``lag_small_tau_ns``, and the model takes its tau from it. The reading is 0.6 ns long on an
ideal lag of 4 or 10 ns (``tests/senselag/known_answer.tcl``), since every sample averages one OUT
cycle. The 90 % figure stays as the ``sense_lag_small`` row. The sense tau of 9.8, 24.6 and
25.6 ns at ss, tt and ff that the design review gives for the drawn core was taken the old way.

What the transistors do
-----------------------

``regulate`` at ff on commit 574976b (the controller with its fine thermometer and drive output,
extracted core), in a copy of the deck that also writes VOUT and the code, shows the same two
modes as the model. VOUT
starts from 0 V. From 0.3 to 2.2 us it cycles by about 300 mV with the code between 3 and 24
units, and the cycle dies out. From 2.2 to 3.4 us it hunts by 70 to 80 mV with the code at 16 to
18 units, and from 3.4 us it rests at 17 units with the dither unit, 18.5 mV peak to peak over 4
to 6 us. The old model kept the large cycle, the new one leaves it within 1.5 us.

Results
-------

Before: commit 881703e, the controller with binary groups, at tt and ff. The ss run of that
commit stopped at the model's compile after the controller's ports changed, so its block figures
were run through the same model outside the bench. Ring law: commit 95cb531, the seven-point law
with the old lag. After: commit 24a8e5d, the seven-point law with the lag from
``lag_small_tau_ns``. Both run the controller of commit 61c2ef4, whose step law is that of the
controller on main, with fine thermometer outputs in place of the binary groups. Transistor droops
are from the ``.ci/run`` of commit 154c3ec.

================ ========== ========== ========== ===========================
Model figure     Before     Ring law   After      Transistors
================ ========== ========== ========== ===========================
ripple_5ma, ss   5.2 mV     4.0 mV     4.0 mV     12.6 mV worst of corners
ripple_5ma, tt   5.3 mV     12.8 mV    12.5 mV    12.6 mV worst of corners
ripple_5ma, ff   420 mV     21.5 mV    21.0 mV    18.5 mV (574976b)
droop, ss        250 mV     292 mV     296 mV     274 mV
droop, tt        245 mV     278 mV     217 mV     217 mV
droop, ff        239 mV     258 mV     216 mV     211 mV
sense tau, ss    9.8 ns     9.8 ns     11.0 ns
sense tau, tt    24.6 ns    24.6 ns    10.3 ns
sense tau, ff    25.6 ns    25.6 ns    13.6 ns
================ ========== ========== ========== ===========================

The ring law alone cures the ring but raises the droop by 19 to 42 mV, because the straight
segments give less beat rate than the rings between 40 and 130 mV of droop. The lag of the old
figure then overstates the droop at tt and ff by 22 to 28 %. With both, the model's droop lies
within 8 % of the transistors' at every corner. Its light-load ripple reads 4.1, 9.9 and 14.5 mV
at ss, tt and ff (29 mV at ff before).

Open points
-----------

- The model still hunts by 60 to 80 mV at ff from some released codes, and the transistors hunt
  the same way for about 1 us after their large cycle. Whether the transistors can stay in it is
  not known.
- The transistor loop benches start with VOUT near 0 V, while the model's regulate and
  light-load runs still start it at VIN.
- The straight segments on either side of the KVCO points are soft by up to 0.04 of f_REF. Two
  more points of ``ccorange`` near 1.30 and 1.50 V would close most of that gap.
