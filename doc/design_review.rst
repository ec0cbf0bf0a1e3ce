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

Second round and third reading
------------------------------

After the first transistor runs the plan was read again, once by a reviewer who had no part in
it and once more after it was revised. Each fault below was fixed in the plan before the work
that it concerns. Findings 13, 18, 19 and 21 concern the controller in the stock OpenROAD flow,
which is not built yet, so their rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Matching the rings by area alone takes the untrimmed spread from 8.6 % to 2 % only with
       about 18 times the gate area on the OUT bias nets, whose pole already sets the sense lag.
     - blocks droop or quiescent
     - Match by overdrive first and by area only as far as the sense lag allows. Matched units
       are separate instances, since copies made with m share one mismatch draw.
     - ``vcopair`` over 20 mismatch samples (rows ring_mismatch and vco_offset_trimmed);
       ``senselag`` at every corner
   * - 12
     - A wake at 2 mA at ss settles from below inside the deadband, no reversal comes, soft start
       never ends, and the next load step is taken with one-unit steps.
     - breaks function
     - Soft start also ends one edge after the first timeout.
     - Controller bench cases ``loaded_wake_ramp``, ``loaded_wake_rest`` and
       ``loaded_wake_step``; ``wakestep`` at ss (row droop_loaded_wake)
   * - 13
     - The proportional term adds a second saturating adder after the step select, with 4 ns
       of negative slack at ss before it.
     - blocks the flow's slack rows
     - Fold p into registered step candidates, so that one narrow add stays before the enables.
     - Candidates registered a cycle ahead in ``rtl/ddr_ctrl.sv``; the flow rows are pending
   * - 14
     - Eight rest phases and a light-load bench at three corners take CI past 30 minutes.
     - misses the 30 minute aim
     - CI runs the two worst phases per corner; the full sweep is ``make droop-sweep``, with its
       results in doc/notes/loop-droop-sweep.rst.
     - CI time printed by ``.ci/run``
   * - 15
     - A broken common centroid as the planted layout fault is caught by no check.
     - the fault is never caught
     - Plant a slip that the tools see.
     - The open OUT trim unit (tests/faults/trim_unit_open.patch), failed by LVS in
       ``signoff/ddr_vco_pair.toml``
   * - 16
     - At ff and 0.1 mA the loop cycles by 81 mV peak to peak with the code at 0 and 1.
     - blocks light-load regulation
     - Scale the proportional term by the code, capped at 4 units, with a code floor of 1 in the
       products.
     - ``lightload`` at every corner (rows lightload_mean, lightload_ripple, lightload_droop)
   * - 17
     - In the ss load step the beat changed twice within 24 ns of the edge, yet the integer code
       first moved at 79 ns, and one transistor run is one draw of the rest phase.
     - blocks droop
     - Take the worst over rest phases, and judge each lever of the step law on the model at
       every corner before transistors.
     - ``loadstep`` at the two worst phases per corner; ``make droop-sweep``;
       doc/notes/loop-droop-levers.rst
   * - 18
     - The landed controller missed a 3.8 ns clock in the stock flow by 14 ns at the slow corner,
       and a 7-bit saturating add alone by 0.5 ns.
     - blocks every flow slack row
     - A narrow add in the accumulator's recurrence, registered step candidates and incremental
       segment enables.
     - Flow rows, pending
   * - 19
     - The samplers' outputs change 0.17 to 0.41 ns after CK_REF, and a clock tree with more
       insertion delay lets the controller capture them in the same edge.
     - breaks function in silicon
     - The SDC bounds A and B by the samplers' clock-to-output, so that hold is checked.
     - Flow hold row, pending
   * - 20
     - KVCO x 1.5 is no clean droop lever: it oscillates at 5 mA at ff with the code-scaled term,
       since the controller reads the error in REF cycles.
     - blocks ripple rows
     - Raise KVCO only at ss, and lower P_KNEE and KP by the same factor in the same trial.
     - Model trials in doc/notes/loop-droop-levers.rst
   * - 21
     - One saturating adder in the enable path is 1.3 ns short at ss_n40C_1v60, and the samplers'
       input delay adds to it.
     - blocks flow_setup_slack
     - A and B only drive the select, and the adder left in the recurrence is narrow.
     - Flow rows, pending
   * - 22
     - Drawing the sense core while it is resized fails LVS at each change and moves the figures
       that the levers were judged with.
     - blocks the work order
     - Settle the sizes at block level, draw, then tune once more on the extracted core.
     - LVS in ``signoff/ddr_vi_pair.toml`` and ``signoff/ddr_vco_pair.toml``
   * - 23
     - A ceiling of 1.3 with ten LSB of trim difference reaches 1.47 to 1.53, a 56 % tap duty
       narrows the alias window, and no bench wakes from VOUT near VIN.
     - breaks function
     - Clamp at about 0.7 and 1.2 of rest, hold the tap duty at 50 +- 3 %, and wake at ff from
       VOUT near VIN with the worst trim skew.
     - ``ccorange`` rows fout_floor, fout_ceiling, tap0_duty, tap2_duty; ``vcopair`` rows on the
       trimmed samples; ``wakehigh`` at ff (row wake_from_vin)
   * - 24
     - No work order asked for the tests of the new measurements, and no locked model row could
       catch a slip.
     - blocks the release
     - Add the measurement tests, and a model row with a fault that names it.
     - ``make measure-test`` and ``make block-measure-test``; the model row is pending

Three further cases
-------------------

A second reading of the plan against the specification found three more cases, by hand and
without simulation. They are lettered to keep them apart from the numbered findings of the
readings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The trim makes the OUT ring a few LSB faster, and the ceiling is a copy of the REF current,
       so a wake from VOUT near VIN can push f_OUT/f_REF past 1.5. The sampled beat then aliases,
       reads VOUT as low, and the code climbs to 127.
     - breaks function
     - The clamp sits at about 0.7 and 1.2 of rest, and rows hold f_OUT/f_REF within 0.55 to 1.45
       on every trimmed mismatch sample, with the trim codes two steps inside their range.
     - ``ccorange`` at every corner; ``vcopair`` rows fout_floor_trimmed, fout_ceiling_trimmed
       and trim_inside; ``wakehigh`` at ff
   * - B
     - The load step starts from one beat phase, and the droop depends on that phase by tens of
       millivolts.
     - blocks droop
     - Sweep the rest phase over the four (A, B) states and both prior directions, and take the
       worst two phases per corner into CI.
     - ``make droop-sweep``; ``loadstep`` at its named phases
   * - C
     - Below 1 mA the step floor of 4 units makes a limit cycle of about 120 mV peak to peak
       that no bench sees.
     - blocks light-load regulation
     - Scale the proportional term by the code, with a code floor of 1, and hold the mean and
       ripple after a release to 0.1 mA at every corner.
     - ``lightload`` at every corner

Results of the covering runs
----------------------------

The figures below are from ``.ci/run`` on a clean clone of commit bbf79da, on the extracted
layout of ddr_vi_pair and ddr_vco_pair, unless a finding names another run. The datasheet's
table lists every row of the latest clean run.

- Finding 11: vco_offset_trimmed is met (6.5 mV worst of 20 samples against 15 mV), but
  ring_mismatch misses at 8.5 % one sigma against 2 %, trim_inside at 0 against 2, and
  sense_lag at 40 to 59 ns against 20 ns. All three stand in ``signoff/pending``.
- Finding 12 and cases A to C, the loaded wake and light load: droop_loaded_wake is met at ss
  (118 mV), and lightload_mean and lightload_ripple are met at every corner (23 mV worst
  ripple). wake_from_vin misses at ff (5.98 us against 5 us), because the loop settles 46 mV
  low with a trim skew that no mismatch cancels in the nominal deck.
- Findings 14, 17 and case B, the rest phase: the sweep of doc/notes/loop-droop-sweep.rst named
  the worst phases, and the droop row misses at 274 mV at ss, 217 mV at tt and 211 mV at ff.
- Findings 15 and 22: both drawn blocks pass DRC and LVS, and LVS catches the open trim unit.
- Finding 23: fout_floor, fout_ceiling, the tap duty rows and the trimmed ratios are met, and
  the worst trimmed sample clamps at 0.68 and 1.37.
- Finding 24: ``make measure-test`` and ``make block-measure-test`` pass in the same run.
- Findings 13, 18 and 21, the controller's depth: the ``flow`` bench runs the controller through
  the stock flow at 4.0 ns with a 5 % derate, at ``ss_n40C_1v60`` and ``ff_n40C_1v95``, without
  the platform's adder map. The routed design is clean (no routing DRC, antenna, slew,
  capacitance or fanout violation), but setup misses by 7.6 ns at the slow corner (``signoff sim
  signoff/demi_droop.toml flow --corner tt`` on commit c4e44a1). The enable path, the registered
  step products and the p terms each miss by 3 to 7.6 ns, so the restructure that these findings
  ask for (candidate sums registered a cycle ahead with p folded in, A and B driving only the
  select, a 4-bit recurrence with the fraction's carry a cycle late) has not been made in the RTL.
  A trial of that recurrence alone, sized with no placement, reached -0.80 ns at
  ``ss_n40C_1v60``, and a second trial in plain flip-flops with the select indexed by position
  -0.79 ns, where routing costs the whole controller about 0.9 ns more than such sizing, so a
  one-cycle recurrence of a 4-bit add, its segment move and the select does not fit 4 ns at that
  corner (doc/notes/flow-controller-timing.rst). flow_setup_slack stays in ``signoff/pending``
  with three attempts recorded. The controller bench now has cases of two changes one and two
  cycles apart, single and double, up and down, and passes in Verilator and Icarus at every KP
  of its sweep (``make ctrl-test`` on commit 21c3d97).
- Finding 19, the samplers' timing: the SDC gives A and B input delays of 0.17 ns (min) and
  0.41 ns (max) against CK_REF at the macro pin, and hold is met at both corners on the routed
  design (+0.19 ns at the fast corner, same run).
- Finding 24, the model row: the model now takes the tap duties, the sense lag, the unit
  resistance at 1.40 and 1.15 V, the output capacitance and the OUT ring's rest offset from the
  block benches at each corner, and starts from the load step's own rest phases. Its droop was
  250, 245 and 239 mV at ss, tt and ff against 274, 217 and 211 mV on transistors (``signoff sim
  signoff/demi_droop.toml model --corner X`` on commit 5b681cb, doc/notes/model-droop-agreement.rst).
  The gating row model_vout_mean_light holds the model's mean VOUT at 0.1 mA at ss, and the
  doubled degeneration moves it from 1.382 to 1.462 V, so that fault is caught by a model figure.
- In ``.ci/run`` on a clean clone of commit 154c3ec (51 minutes in all), model_droop_error was
  0.13, 0.09 and 0.13 at tt, ss and ff, the flow gave -8.154 ns of setup slack at the slow corner,
  +0.088 ns of hold slack at the fast one and no violation, and all three planted faults were
  caught.
- The routed controller's power, found with the flow: its clock tree and register clock pins alone
  draw about 2.1 mW at ff, about 1.1 mA from 1.95 V, which the quiescent bench omits because the
  controller runs in d_cosim. That is three times the 350 uA that the analog blocks and drivers
  may draw, although the specification only reports the controller's power. The controller now
  gates the clock of its step registers at rest with the kit's integrated clock gate, and the
  ``flow`` bench takes the power from a gate-level run of the routed design at rest: 1.72 mW at
  150 MHz in the deadband against 3.14 mW without the gate, at ff (routed designs of commits
  8638273 and 5587d6c); a scratch run outside the repository with A and B held gave 0.60 against
  2.05 mW. The gate costs 0.5 to 1.1 ns of setup slack at the slow corner
  (doc/notes/flow-controller-power.rst).

Fourth reading, after the drawn core
------------------------------------

The drawn core missed the droop row (274 mV at ss, 217 mV at tt and 211 mV at ff) and the
controller missed setup by 8.15 ns at ss_n40C_1v60, so the plan was revised: a sense path with
one pole on a compact ring pair, a coarse step at short beat periods, and a code held as
thermometer segments and a fine thermometer so that every step is a shift. The revision took its
figures from a transient of the extracted core at ss and a stock-flow trial of the bare
recurrence. It was read against the specification by a reviewer who had no part in it, and
findings 25 to 29 were each checked against the plan's figures and the measured sequence. The
plan's levers were then tried on the loop model with the block figures that CI measured on the
drawn core, over all eight rest phases at every corner, and two of the trials changed the plan
again (findings 30 and 31). Each fix is in the plan, and no limit is eased.

The result column gives what is known from ``.ci/run`` on a clean clone of commit 154c3ec, on the
extracted layout of ddr_vi_pair and ddr_vco_pair. The revised sense path and the restructured
controller are not built yet, so most of these rows record a miss or a missing check.

.. list-table::
   :header-rows: 1
   :widths: 4 24 9 24 18 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 25
     - The droop budget started detection at the first change of (A, B), but after rest that
       change takes no step. The code first moves one to two REF cycles after the second change,
       which can lie half a beat cycle from the rest phase (0.53 at a 53 % tap duty). With a sense
       lag of 10 ns and K_V of 300 MHz/V, VOUT falls freely for 69 to 76 ns, that is 167 to
       202 mV, where 90 mV was budgeted. The plan also split the measured 261 mV into 140 mV
       before the first code move and 120 mV after it, where its own sequence gives 167 and 94 mV.
     - blocks droop, wrong budget
     - Detection is counted from the second change, and the first code move must come within
       62 ns at the worst phase. That asks for a sense lag of 5 to 8 ns and K_V of 400 to
       500 MHz/V at ss and -40 C with f0 near 150 MHz (revised by finding 31). The split is
       corrected. A step at the first change after rest is taken only if the model shows rest
       staying quiet.
     - ``loadstep`` at the worst named phases of every corner, with the times of the first
       change, the first code move and the minimum printed beside the model's
     - The droop misses at 274, 217 and 211 mV at ss, tt and ff. The bench does not print the
       three times yet. A step at the first change after rest raised the model's 5 mA ripple at
       ff from 7.1 to 46.1 mV and lowered no droop (note "A step at the first change after rest
       breaks the deadband"), so it stays off.
   * - 26
     - A ceiling of 1.25 of rest with ten trim LSB of 1.8 % gives 1.475, and at ff the ring speeds
       up more than its current (1.45 times the current gave 1.51 times the frequency), so the
       trimmed ceiling reaches 1.25^1.11 x 1.18 = 1.51. That is past the 1.45 of the row and the
       alias edge of 1.47 at 53 % duty, so a VOUT near VIN reads as low and is held there.
     - breaks function
     - The ceiling stays at 1.2 of rest, as drawn, and the trim LSB is held to 1.6 % of f0 or
       less, so that 1.2^1.11 x 1.16 = 1.42. The margin is checked at ff.
     - Rows fout_ceiling and fout_ceiling_trimmed; ``wakehigh`` at ff (row wake_from_vin)
     - fout_ceiling is met at 1.22 (ff), and fout_ceiling_trimmed at 1.37 (tt, the only corner
       of the mismatch run). The trim unit is 2.55 um, a step of about 2.5 % of f0 by the
       estimate in the note "Trim search in the vcopair deck", above the 1.6 % asked. No bench
       measures the step alone, and no row holds the trimmed ceiling at ff. The wake from VIN at
       ff settles inside the band but misses its time (5.97 us against 5 us).
   * - 27
     - Diodes carrying the starve current, one lever of the revised sense path, would add about
       13.8 times the input current for the pair. That is over 100 uA at tt, where 27 uA is left
       under the quiescent row (323 uA drawn).
     - blocks quiescent_1ma
     - The lever is dropped. The pole of the bias nets is cut by removing diode stages and wire
       instead.
     - ``quiescent`` at tt; ``senselag`` at every corner
     - quiescent_1ma is met at 323 uA, and no diode was added. The sense path with fewer diode
       stages is not built yet, so sense_lag still misses at 40 to 59 ns against 20 ns.
   * - 28
     - A coarse step of 16 units a quarter, doubled by a change of both bits and joined by a kick
       of about 5 units, can move the code by 37 units in one edge. A fine part of 15 units then
       needs the segments to move by three, and the wider select adds a mux2 level (about 0.8 ns)
       to a recurrence that closed with only 0.009 ns to spare.
     - blocks flow_setup_slack
     - One edge moves the code by at most 16 units, and a move of exactly 16 is one segment with
       the fine part held. The coarse step becomes 8 units a quarter (dropped by finding 30).
     - Flow slack rows; controller bench cases at the cap
     - Not built yet. The controller of that run holds a binary accumulator with saturating adds
       (item ctrl-restructure in ``signoff/pending``), flow_setup_slack misses at -8.154 ns at
       ss_n40C_1v60, and the bench has no case at the cap.
   * - 29
     - A kick taken back after the code saturated pumps the code. On a release to 0.1 mA at ff,
       a coarse down edge of 8 units and a kick of 5 at code 6 saturate at 0, and taking back the
       5 leaves code 5. That passes 1.45 mA into a 0.1 mA load and lifts VOUT by about 45 mV a
       REF cycle. The same happens at 127.
     - breaks the light-load rows
     - The kick is registered as it was applied, clipped at the rails on its own edge, and only
       that amount is taken back.
     - Controller bench case of saturation with a kick outstanding; ``lightload`` at every corner
     - The bench case is not written yet, because the controller that applies the kick to the
       code is not built. The RTL of that run adds p outside the accumulator, so a kick lost at a
       rail is never taken back from it. lightload_mean and lightload_ripple are met at every
       corner (worst ripple 22.7 mV at ff).
   * - 30
     - On the loop model with the drawn core's block figures, the coarse step of the revised plan
       (4 or 8 units a quarter at gaps of one or two cycles, even only on runs of changes that say
       VOUT is low) lowered the ss droop but made the loop cycle at tt and ff, where a unit
       carries two to three times the current. The light-load ripple rose to 218 to 370 mV, the
       5 mA ripple to as much as 1.9 V and the ff droop to as much as 454 mV.
     - breaks the ripple and light-load rows
     - No coarse step. The step law keeps its values, moves whole units as a shift and keeps its
       fraction in a fraction register, and the sense path closes the droop (finding 31). The cap
       of 16 units an edge from finding 28 stays for the step, the change of both bits and the
       kick together.
     - Model trials of the droop at three corners and of the ripple at 5 and 0.1 mA;
       ``regulate`` and ``lightload`` at every corner
     - Neither the RTL nor the model of that run has a coarse step. ripple_5ma is met at 12.6 mV and
       lightload_ripple at 22.7 mV, worst over the corners. The trials are tabulated in the
       plan, "demi-droop architecture", section "Droop and the rest phase". The model's own trial
       list still holds only the trials made with the schematic core's figures.
   * - 31
     - Finding 25 asked for 5 to 8 ns of sense lag at every corner, but on the model the levers
       differ by corner. At ss the lag is already short (tau 9.8 ns), and rings near 150 MHz
       with K_V/f0 held take the worst phase from 291 to 148 mV (205 mV at 120 MHz). At tt and
       ff (tau 24.6 and 25.6 ns), halving the lag takes 245 and 333 mV to 183 and 190 mV, and
       a higher K_V at ff made the loop ring at 5 mA.
     - blocks droop, wrong target
     - The targets are set by corner. At ss and -40 C the rings rest near 150 MHz with K_V/f0
       held near 2.75/V, since K_V of 450 MHz/V at today's f0 left the loop unstable after the
       step, with 1.4 V of droop. At tt and ff the sense tau is about 12 ns at most, and less at
       ff (sense_lag_small near 28 ns). At ff, K_V/f0 stays at 2.24/V or lower.
     - ``ccorange`` and ``senselag`` at every corner; ``loadstep`` at the worst named phases
     - Not met, because the revised sense path is not built. The rings rest at 95 MHz at ss,
       sense_lag is 40 to 59 ns and sense_lag_small about 57 ns, kvco misses at 230 MHz/V at ss
       and 85 C, and the droop is 274, 217 and 211 mV at ss, tt and ff.

Note that the same model rang at 5 mA at ff (420 mV) with the drawn core's figures, where the
transistors hold 12.6 mV. Its ff lag, a single pole taken from sense_lag_small, overstates the
phase lag there, so its ff figures are trusted only once its 5 mA ripple matches the
transistors' at each corner. The model has since taken a ring law of seven measured points and a
sense tau from the time to 63.2 % of the small steps, and its 5 mA ripple read 4.0, 12.5 and
21.0 mV at ss, tt and ff against 18.5 mV on transistors at ff, in the runs that the note "Model
ringing at 5 mA at ff" names.

Two lower findings of the same reading are also fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 28 10 24 18 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - The recorded rest-phase sweep costs 2 to 6 CPU minutes per stopped run, and two clean
       CI runs took 39 and 51 minutes.
     - misses the 30 minute aim
     - Find where CI spends its time, and cut it.
     - CI time printed by ``.ci/run``
     - 51 minutes in the run of 154c3ec. The time has not been broken down or cut yet.
   * - Code flip-flops without set or clear would drive the array with the code from before
       power-down for the 60 to 70 ns after pd falls, until the preset is loaded.
     - stale code at wake
     - The array's drivers are enabled by the controller's synchronised release, not by pd
       alone.
     - Reset test in Icarus (row ctrl_reset_unknowns); ``wake``
     - Does not arise in that run, since its code registers clear on pd and load the preset
       through the two-flop release. ctrl_reset_unknowns is met at 0 and wake at 0.79 us. The
       array released by the controller's drive output stands on a branch, not merged, since with
       the present controller it moved the light-load ripple at ff past its row (note "Light-load
       ripple with single fine units").

A closed loop at the cold, high-supply crossings gave one more finding.

.. list-table::
   :header-rows: 1
   :widths: 4 24 9 24 18 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 32
     - At 1.98 V, -40 C and 5 mA the loop cycled by 467 mV (tt).
     - breaks regulation
     - p falls as 1/P^2 beyond 6 cycles, KP 20, decay at a double change's width.
     - ``ripple_5ma_cold_high``, every corner
     - 8.9, 9.0, 9.1 mV (.ci/run, commit db40504).
   * - 33
     - At 1.98 V, -40 C and 1 mA the loop could cycle by 331 mV (ss).
     - breaks regulation
     - A down kick takes at most half of the registered code.
     - ``rest_1ma_low_cold_high``, ``rest_1ma_high_cold_high``, every corner
     - 16.1, 15.4, 16.3 mV peak to peak (.ci/run, commit db40504).
   * - 34
     - A down kick bounded by the next code put a compare after the accumulator's adders:
       -0.751 ns setup slack at ff.
     - blocks flow slack
     - Bound by half of the registered code, compared from registers.
     - ``flow_setup_slack_fast``
     - +0.090 ns (.ci/run, commit db40504).
