Droop over the rest phases
==========================

At rest the beat stands almost still, at a phase that depends on the history of the loop. After
the 1 to 8 mA step the first step of the controller comes at the second change of (A, B), so the
droop depends on where in its state the beat rested. The ``loadstep`` bench places the beat at
one of eight rest phases before the step: each of the four (A, B) states, entered with the beat
moving up (even index) or down (odd index). It moves the beat with small pulses on VREF through
its 1 kohm source, reads back which state the controller holds, and then starts the step.

=========== ======= =============
Phase index State   Entered
=========== ======= =============
0, 1        10      up, down
2, 3        11      up, down
4, 5        01      up, down
6, 7        00      up, down
=========== ======= =============

You run the whole sweep with ``make droop-sweep``. It runs ``loadstep`` at tt, ss and ff with
each phase index, three ngspice runs at a time, and writes the table below. Each run stops once
VOUT has come back from its minimum. A run that fails stays in the table as a failure. A phase
marked "missed" was not held as asked at the step, so its droop is still a figure but not of the
phase that its row names. The held state, the direction of its last change, the cycles since that
change and the position within the state are given for each run.

CI runs, at each corner, the two phases that the table names as worst (``compose phases`` in
``benches/loadstep.sp``), and the droop row holds the worse of the two.

.. sweep table start

Run: make droop-sweep on commit 13a3e66, extracted layout of ddr_vi_pair, ddr_vco_pair, schematics of the other leaf cells.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt
     - ss
     - ff
   * - 10 up
     - 219.6 mV, held 10 up, 1 cycles, 0.91, 3.3 CPU min
     - 289.6 mV, held 10 up, 0 cycles, 0.86, 2.4 CPU min
     - 162.2 mV (missed), held 00 down, 1 cycles, 0.13, 4.1 CPU min
   * - 10 down
     - 208.8 mV (missed), held 10 down, 3 cycles, 0.52, 2.9 CPU min
     - 273.0 mV, held 10 down, 4 cycles, 0.63, 2.4 CPU min
     - 179.3 mV (missed), held 10 down, 3 cycles, 0.33, 3.6 CPU min
   * - 11 up
     - 248.6 mV, held 11 up, 13 cycles, 0.78, 3.6 CPU min
     - 276.6 mV, held 11 up, 1 cycles, 0.86, 3.8 CPU min
     - 217.7 mV (missed), held 10 up, 0 cycles, 0.43, 3.3 CPU min
   * - 11 down
     - 188.9 mV, held 11 down, 5 cycles, 0.72, 2.3 CPU min
     - 300.3 mV, held 11 down, 7 cycles, 0.79, 3.6 CPU min
     - 147.5 mV (missed), held 11 down, 7 cycles, 0.50, 3.2 CPU min
   * - 01 up
     - 195.8 mV, held 01 up, 1 cycles, 0.66, 3.0 CPU min
     - 267.7 mV, held 01 up, 5 cycles, 0.70, 5.0 CPU min
     - 213.3 mV (missed), held 10 down, 3 cycles, 0.93, 5.8 CPU min
   * - 01 down
     - 208.8 mV, held 01 down, 1 cycles, 0.91, 2.6 CPU min
     - 260.4 mV, held 01 down, 2 cycles, 0.75, 2.9 CPU min
     - 194.1 mV (missed), held 01 down, 2 cycles, 0.52, 6.0 CPU min
   * - 00 up
     - 211.5 mV, held 00 up, 4 cycles, 0.76, 2.6 CPU min
     - 253.1 mV, held 00 up, 3 cycles, 0.92, 2.6 CPU min
     - 208.0 mV, held 00 up, 3 cycles, 0.85, 6.0 CPU min
   * - 00 down
     - 202.2 mV, held 00 down, 5 cycles, 0.84, 2.5 CPU min
     - 266.2 mV, held 00 down, 8 cycles, 0.88, 2.0 CPU min
     - 192.6 mV, held 00 down, 13 cycles, 0.81, 3.2 CPU min
   * - Worst two
     - 11_up, 10_up
     - 11_down, 10_up
     - 11_up, 01_up

.. sweep table end

Every phase misses the 200 mV of the specification at ss, six of eight at tt and three at ff,
so the droop row stays open. The drawn rings rest at 138 MHz at tt and 95 MHz at ss, against the
150 MHz of the plan (see layout-vco-extracted-speed), so the beat crosses a state more slowly and
each cycle of latency is longer, and the sense lag of the drawn V-I pair adds to it (see
layout-extracted-sense-lag). The placement held 7 of 8 phases at tt, all 8 at ss and 2 at ff, where
the beat keeps turning on its own at rest and a pulse against that motion seldom lands. A missed
run still names the state and position that the controller held at the step.

Earlier sweeps
--------------

Three earlier sweeps (commits fb303e4, 6241e31 and 933f4da) ran on the first drawing of the ring
pair, in which the two rings pulled each other into lock (see layout-vco-ring-coupling). They
gave 225 to 318 mV at tt, 437 to 568 mV at ss and 202 to 304 mV at ff, and are not comparable
with the table above. They showed three faults of the bench, each mended before this sweep and
covered by a test in tests/measure: a placing pulse against a fast-turning beat ran on for
700 ns, so the droop stop ended a run 60 ns into the ramp; a beat that had slowed to rest was
still treated as turning; and a step started out of time could begin before the stop (one run
read 766.9 mV).

