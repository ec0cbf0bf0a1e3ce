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

Run: make droop-sweep on commit 933f4da, extracted layout of ddr_vi_pair, ddr_vco_pair, schematics of the other leaf cells.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt
     - ss
     - ff
   * - 10 up
     - 277.4 mV, held 10 up, 5 cycles, 0.86, 2.5 CPU min
     - 506.1 mV (missed), held 10 down, 7 cycles, 0.22, 3.1 CPU min
     - 230.3 mV (missed), held 11 up, 4 cycles, 0.06, 2.3 CPU min
   * - 10 down
     - 287.6 mV, held 10 down, 8 cycles, 0.98, 1.9 CPU min
     - 437.0 mV (missed), held 11 down, 0 cycles, 0.10, 2.7 CPU min
     - 249.7 mV (missed), held 10 down, 0 cycles, 0.42, 2.2 CPU min
   * - 11 up
     - 290.5 mV (missed), held 00 down, 3 cycles, 0.38, 3.6 CPU min
     - 545.0 mV (missed), held 10 down, 9 cycles, 0.09, 3.1 CPU min
     - 303.9 mV (missed), held 10 up, 0 cycles, 0.93, 3.4 CPU min
   * - 11 down
     - 295.6 mV, held 11 down, 4 cycles, 0.81, 2.3 CPU min
     - 510.9 mV, held 11 down, 9 cycles, 0.78, 2.6 CPU min
     - 266.8 mV (missed), held 01 down, 0 cycles, 0.11, 3.0 CPU min
   * - 01 up
     - 225.3 mV (missed), held 01 up, 3 cycles, 0.26, 2.7 CPU min
     - 498.0 mV, held 01 up, 1 cycles, 0.77, 2.3 CPU min
     - 202.0 mV (missed), held 00 up, 4 cycles, -0.03, 2.4 CPU min
   * - 01 down
     - 284.8 mV, held 01 down, 0 cycles, 0.90, 3.3 CPU min
     - 513.2 mV (missed), held 10 down, 4 cycles, 0.13, 3.3 CPU min
     - 269.3 mV (missed), held 11 up, 0 cycles, 0.46, 4.1 CPU min
   * - 00 up
     - 250.2 mV, held 00 up, 3 cycles, 0.80, 3.0 CPU min
     - 554.2 mV, held 00 up, 0 cycles, 0.96, 2.5 CPU min
     - 206.5 mV (missed), held 01 up, 0 cycles, 0.75, 2.8 CPU min
   * - 00 down
     - 252.3 mV, held 00 down, 2 cycles, 0.76, 2.4 CPU min
     - 498.9 mV (missed), held 00 down, 2 cycles, 0.53, 2.1 CPU min
     - 237.6 mV, held 00 down, 1 cycles, 0.66, 2.8 CPU min
   * - Worst two
     - 11_down, 11_up
     - 00_up, 11_up
     - 11_up, 01_down

.. sweep table end

Every phase misses the 200 mV of the specification at tt and ss, and all but 01 up at ff, which
is the reason that the droop row stays open. The drawn rings rest at about 100 MHz at tt, 66 MHz
at ss and 118 MHz at ff instead of near 150 MHz (see loop-light-load), so the beat crosses a
state more slowly and each cycle of latency is longer. The placement held 10 of the 24 phases
(6 at tt, 3 at ss, 1 at ff). The beat at ff keeps turning on its own at rest (a median of about 6 MHz over the placing stops, up to 14 MHz), and a pulse
on VREF that kicks it against that motion into an up state seldom lands, so the ff column mostly
gives the droop at the phase where the beat stood when time ran out. Each missed run still names
the state and position that the controller held at the step.

Earlier sweeps
--------------

A second sweep (commit 6241e31) was stopped after the eight tt phases and three ss phases. Its
ss run of 10 up stepped out of time at 1878 ns with a ramp that had been set to start at 1800 ns,
so the first 1.1 mA of the step came at once and the droop read 766.9 mV. An out-of-time step now
starts one edge after the stop, and the placing stops never run past the latest step time. Its
other figures, all with the faults below mended:

===== ======= ======= ======= ======= ======= ======= ======= =======
Phase 10 up   10 down 11 up   11 down 01 up   01 down 00 up   00 down
===== ======= ======= ======= ======= ======= ======= ======= =======
tt    277.4   287.6   290.5 m 295.6   225.3 m 284.8   250.2   252.3
ss    766.9 m 437.0 m 545.0 m
===== ======= ======= ======= ======= ======= ======= ======= =======

Droops are in mV, and m marks a phase that was not held as asked at the step.


The first sweep on the extracted core (``make droop-sweep`` on commit fb303e4, extracted layout of
ddr_vi_pair and ddr_vco_pair) placed 9 of the 24 phases. Two faults of the bench showed in it, and
both are mended in the sweep above. A placing pulse against a fast-turning beat at ff ran on for
700 ns, and VOUT was still rising from it when the step began, so the droop stop ended the run
60 ns into the ramp: the 47.6 mV of 11 down at ff is that early stop, not a droop. The beat at ss
had slowed to rest after the first reading, but was still treated as turning, so the down phases
waited for it to move on its own and stepped out of time from the same held state (10 down and
01 down at ss are the same run). The droop stop now runs past the end of the load ramp, the
placing pulses are at most 40 ns long, and a turning beat that slows down is moved leg by leg.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt
     - ss
     - ff
   * - 10 up
     - 317.7 mV, held 10 up, 3 cycles, 0.75, 2.1 CPU min
     - 474.0 mV (missed), held 10 up, 2 cycles, 0.12, 4.4 CPU min
     - 230.3 mV (missed), held 11 up, 4 cycles, 0.06, 2.0 CPU min
   * - 10 down
     - 268.3 mV, held 10 down, 9 cycles, 0.88, 1.9 CPU min
     - 568.4 mV (missed), held 10 down, 43 cycles, 0.36, 4.1 CPU min
     - 249.7 mV (missed), held 10 down, 0 cycles, 0.42, 1.9 CPU min
   * - 11 up
     - 296.4 mV (missed), held 00 down, 3 cycles, 0.47, 3.6 CPU min
     - 473.7 mV (missed), held 10 down, 41 cycles, 0.49, 3.7 CPU min
     - 245.7 mV (missed), 3.7 CPU min
   * - 11 down
     - 308.1 mV, held 11 down, 4 cycles, 0.84, 2.1 CPU min
     - 499.7 mV, held 11 down, 4 cycles, 0.63, 1.9 CPU min
     - 47.6 mV (missed), held 01 up, 1 cycles, 0.07, 4.2 CPU min
   * - 01 up
     - 235.2 mV (missed), held 01 up, 4 cycles, 0.14, 2.5 CPU min
     - 474.3 mV, held 01 up, 2 cycles, 0.83, 2.0 CPU min
     - 202.0 mV (missed), 2.1 CPU min
   * - 01 down
     - 307.8 mV (missed), held 01 down, 1 cycles, 0.55, 2.8 CPU min
     - 568.4 mV (missed), held 10 down, 43 cycles, 0.36, 3.1 CPU min
     - 195.9 mV (missed), held 01 down, 2 cycles, 0.15, 3.5 CPU min
   * - 00 up
     - 344.5 mV (missed), held 10 down, 119 cycles, 0.43, 4.3 CPU min
     - 473.9 mV, held 00 up, 1 cycles, 0.87, 2.3 CPU min
     - 299.7 mV, held 00 up, 1 cycles, 0.98, 2.4 CPU min
   * - 00 down
     - 260.9 mV, held 00 down, 1 cycles, 0.74, 2.3 CPU min
     - 502.7 mV, held 00 down, 2 cycles, 0.72, 1.9 CPU min
     - 206.2 mV (missed), held 10 down, 0 cycles, 0.05, 2.1 CPU min
   * - Worst two
     - 00_up, 10_up
     - 10_down, 01_down
     - 00_up, 10_down
