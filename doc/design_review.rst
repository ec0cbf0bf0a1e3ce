Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working concrete
cases through it by hand. Every fault below was shown with a failing case, and the plan was changed
before design work began. No limit of the specification was eased by any fix. Where the covering
bench is not built yet, the row or bench stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Adding the floor current to the converter's current leaves only 45 % of the current moving,
       and an lvt gate at 0.80 V gives I/gm of at least Vov/2, so KVCO stays near 208 MHz/V at tt,
       175 at ff and 133 with real degeneration, short of the 300 MHz/V first planned.
     - blocks droop, costs mean-VOUT margin
     - The floor and ceiling become a clamp, max(I_floor, min(I_conv, I_ceil)), built by subtracting
       a copy of the REF current and letting a mirror cut off. KVCO is held to at least 250 MHz/V.
     - ``ccorange`` at every corner (own rows on KVCO and on the range of f_OUT/f_REF)
   * - 2
     - At ff, 1 to 8 mA: half a beat cycle to the second quarter crossing, one sampling cycle and
       three cycles of latency put the first step at 81 to 92 ns, with 184 to 232 mV of droop and
       VOUT still falling.
     - blocks droop
     - KVCO is clamped high, the transistor flip-flops are the synchronisers, and the code changes
       one cycle after the sampling edge. Decoding all five taps is the recorded next step.
     - ``loadstep`` at every corner; droop against rest phase in the model
   * - 3
     - A fixed step table ignores load. One unit is 186 mV at ff and 1 mA against 2 mV at ss and
       8 mA, so the loop gain per update is 10 to 15 at ff, 1 mA, the smallest step reached at the
       timeout is half a unit (93 mV), the 5 mA loop cycles by about 37 mV, and the 2 mA wake never
       reaches the deadband.
     - blocks release, ripple and wake
     - The step is the present code times g(P), with P the estimated beat period. g falls as 1/P^2
       near rest and is large for short P. The code is floored at 4 units in the product, the
       accumulator has 8 fraction bits, and the soft start ends at the first reversal.
     - ``release``, ``regulate`` and ``wake`` at every corner; step-law cases in the controller bench
   * - 4
     - At rest a dither pulse kicks the OUT phase by about 27 degrees. A quarter boundary is crossed
       and crossed back a few cycles later, the short gap gives a 2 to 4 unit step the wrong way,
       and the loop chatters by about 40 mV.
     - breaks regulation
     - A change opposite to the previous one takes no step and restarts the gap count.
     - ``regulate`` at ff; reversal case in the controller bench
   * - 5
     - For phase steps above 72 degrees a sample (errors above about 100 mV, and 162 degrees at
       wake), some start phases give only changes of both bits. No valid change arrives and the
       loop holds with VOUT 125 mV low.
     - breaks function, risks droop and wake
     - A change of both bits counts as two quarters in the last valid direction, and the direction
       starts as low at wake.
     - 90 and 162 degree cases in the controller bench; ``wake``
   * - 6
     - The code, the proportional sum and the gap counter wrap. 121 units plus a step wraps to 9 at
       ss and 8 mA, a release from 25 units wraps to 121, and a 260-cycle gap wraps to 4 and gives a
       2 unit step at rest.
     - breaks function at the ends
     - The sum saturates at 0 and 127, the gap counter saturates, and the timeout is sticky.
     - End cases in the controller bench
   * - 7
     - At ss, 85 C and 1.62 V, 8 mA across the 1 ohm source leaves 0.212 V, and 3.2 kohm units need
       121 of the 128.
     - costs margin at a crossing
     - The unit resistance is at most 2.9 kohm there, so 8 mA needs at most 112 units.
     - ``unitres`` at every corner, at -40 and 85 C
   * - 8
     - The power-down current leaves out the controller, which in d_cosim draws nothing. Its leakage
       at ff and 100 C is 2 to 3 uA.
     - understates the row
     - The ``pdcurrent`` bench uses the synthesised controller as kit cells with reset asserted. The
       row stays pending until it does.
     - ``pdcurrent`` at ff
   * - 9
     - A 1 x 1 um MIM is 2.65 fF, so a 1 % trim LSB needs 265 fF per ring and 72 uA for each ring,
       more than the 110 uA ring budget.
     - costs margin
     - About 200 fF per ring, an LSB of 1.3 %, and a quiescent budget of 270 of the 350 uA.
     - ``quiescent`` at tt; ``vcopair``
   * - 10
     - CI runs 14 loop decks plus faults that rerun loop rows at every corner, in three waves of
       about 35 minutes.
     - misses the 30 minute aim
     - Planted circuit faults aim at short benches, and a loop deck stays under 10 CPU minutes.
     - CI time printed by ``.ci/run``
