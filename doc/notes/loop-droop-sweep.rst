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

No sweep has been recorded yet.

.. sweep table end
