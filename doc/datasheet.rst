demi-droop datasheet
====================

demi-droop is a digital LDO hard macro for SKY130. It regulates VOUT at 1.40 V from a VIN of
1.62 to 1.98 V, for loads up to 8 mA from -40 to 85 C, with 200 pF of MIM capacitance on chip, so
you need no external capacitor. It is meant for a power-gated logic island that draws a few
milliamps and wakes often.

The loop measures its error in time. VREF and VOUT are each divided to 0.8 V and converted to a
current that starves a five-stage ring oscillator. On the drawn rings each ring rests at 95 to
162 MHz over the corners and both ends of the temperature range, and the OUT ring moves by 230 to
418 MHz per volt of VOUT (ccorange in the table's run). The REF ring's clock, CK_REF, samples two taps
of the OUT ring 72 degrees apart in two flip-flops. Their outputs step through four states at the
beat frequency |f_REF - f_OUT|; the direction of the steps gives the sign of the error, and the
time between them its size. A controller on CK_REF turns each change into a step on a 128-unit
PMOS switch array, with a step that grows as the beat speeds up, and holds the code once the beat
period passes 64 cycles. The technique follows the beat-frequency quantizer of Kundu et al., "A
Fully Integrated Digital LDO With Built-In Adaptive Sampling and Active Voltage Positioning Using a
Beat-Frequency Quantizer" (IEEE Journal of Solid-State Circuits, 2018), Sections III to V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V. Feeds the switch array, the analog blocks, the drivers and the controller.
   * - vss
     - ground
     -
   * - vout
     - output
     - 1.40 V regulated, 200 pF on chip.
   * - vref
     - input
     - 1.40 V reference. The divider draws 2.5 uA from it.
   * - pd
     - input
     - Power-down, active high, VIN levels. High turns off the array, the divider, the converters
       and the rings, resets the controller, and discharges VOUT.
   * - trim_ref[3:0], trim_out[3:0]
     - input
     - Ring trim codes, VIN levels. Each bit adds a binary-weighted MIM load to one node of its
       ring. The least significant bit moves f0 by about 2.5 %.
   * - preset[6:0]
     - input
     - Array code loaded when pd falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VIN
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Load current
     - 0.1 mA
     -
     - 8 mA
   * - Load step
     -
     -
     - 7 mA in 0.5 us
   * - VREF, at most 1 kohm of source resistance
     -
     - 1.40 V
     -
   * - VIN source resistance
     -
     -
     - 1 ohm

Below 0.1 mA the loop still regulates, but one switch unit carries far more current than the
load, so the ripple was only judged down to 0.1 mA.

The load steps of the table start from 1 mA. A step to 8 mA from 0.1 mA is not handled: the code
rests at zero or one unit there, and the step law, which scales each step by the present code,
climbs too slowly, so VOUT collapses before it recovers (the lightload_droop row and the light-load
curve below). Keep at least 1 mA on VOUT ahead of a large step.

Using the macro
---------------

Hold pd high until VIN and VREF are up, with preset at the code that your load needs at rest (4
serves from no load to 2 mA). When pd falls, the converters and rings start within 50 ns, the
controller releases its reset through two CK_REF flip-flops and loads preset, and a soft start
steps the code one unit at a time until the first reversal or the first timeout of the beat. VOUT
reaches 3 % of 1.40 V within a microsecond at 2 mA from 0 V.

Find the trim codes once at test, at 27 C, by comparing the two rings with both inputs at
1.40 V (the vcopair bench does this search), and hold them at every corner. Before trim the rings
differ by 8.5 % of f0, one sigma over 20 mismatch samples at tt (the ring_mismatch row), and
their offset referred to VOUT is 41.0 mV, one sigma of the signed offsets over the same samples
(the vco_offset_untrimmed row, the table's run). With the codes found, the offset that the
rings leave was at most 6.5 mV over the same samples, against the 15 mV of the
vco_offset_trimmed row (the table's run).

In power-down an NMOS in the array discharges VOUT to ground. The clamp of the ring currents
keeps f_OUT/f_REF inside the alias window for any VOUT from 0 V to VIN, so the loop wakes in the
right direction from either end.

Electrical characteristics
--------------------------

Every figure in the table comes from one whole sign-off run, named in the table's first line,
at the three corners of the specification: tt (1.80 V, 27 C), ss (1.62 V, -40 C, high resistors
and capacitors) and ff (1.98 V, 85 C, low resistors and capacitors). A figure is the worst over
the corners that its row names, and the corner is given. The source says what was simulated:
"extracted sense core" is the whole macro in ngspice with ddr_vi_pair and ddr_vco_pair from their
extracted layouts (capacitance only), the other leaf cells from their schematics with estimated
wire loads, and the controller's RTL through d_cosim; "model" is the real-number loop model with
block figures from the same corner; "routed controller" is the controller after the stock
OpenROAD flow. Rows marked missed are not met by this release, and each is listed with its cause
in the open items of the project (signoff/pending).

.. include:: datasheet_rows.rst

Supply current
--------------

The quiescent_1ma row holds the analog blocks, the beat samplers and the array drivers, with the
controller in d_cosim, which draws no current. The routed controller adds its own current. It
gates the clock of its step registers at rest, and draws about 1.7 mW at the fast corner and
150 MHz at rest in the deadband (about 0.89 mA from 1.95 V, the controller_power row, from a
gate-level run of the routed design in the ``flow`` bench), and about 0.6 mW with A and B held
(a gate-level run outside CI, note "Controller clock power at rest"). That is more than twice the 350 uA that the quiescent row allows the analog blocks and
drivers, so budget the supply for both. The controller_power row gives the routed controller's
power at rest at the fast corner at the CK_REF rate of about 150 MHz. The power-down current
includes the controller as kit cells with its reset asserted.

Typical curves
--------------

The curves come from the same run as the table, drawn by ``scripts/datasheet_plots.tcl``, except
f_OUT/f_REF against VOUT, which comes from ``signoff sim benches/datasheet.toml fratio --corner
tt,ss,ff`` on commit db40504, the table's run. Every curve is simulated on the extracted sense
core.

.. figure:: plots/load_step.png

   VOUT in the 1 to 8 mA load step at the three corners, from the rest phase that the step's
   first run places (time from the start of the step).

.. figure:: plots/wake.png

   Wake-up at 2 mA from VOUT at 0 V. pd falls at 0.1 us.

.. figure:: plots/light_load.png

   Regulation at 0.1 mA after a release from 8 mA at 1 us, over the window of the light-load
   rows. The same run steps back to 8 mA at 5 us, where the bench's ideal current load pulls VOUT
   below 0 V before the array catches up.

.. figure:: plots/fratio.png

   f_OUT/f_REF against VOUT with the nominal trim code. The floor and ceiling of the ring current
   keep the ratio inside the alias window of 0.55 to 1.45 at every VOUT.

.. figure:: plots/offset.png

   Offset between the rings, referred to VOUT, over 20 mismatch samples at tt, before and after
   the trim search.

Layout
------

The two blocks whose matching sets the offset are drawn. The other leaf cells are schematics.

.. figure:: ddr_vi_pair_layout.png

   ddr_vi_pair, 65 x 61 um: both converters as a common-centroid quad with end dummies, the
   degeneration resistors interdigitated, the REF and OUT mirror units interleaved.

.. figure:: ddr_vco_pair_layout.png

   ddr_vco_pair, 57 x 197 um: REF stage k beside OUT stage k, the starve devices of both rings
   common-centroid, each ring's trim bank common-centroid on its own side of a grounded split.

What was not run
----------------

- The macro is not drawn as a whole. Only ddr_vi_pair and ddr_vco_pair have layouts, and their
  extraction holds capacitance only, no resistance or inductance.
- The loop benches run with nominal devices. Mismatch is simulated in the vcopair bench (20
  samples at tt) and in the wake from VIN, which runs with the mismatch of the sample whose trim
  codes lie furthest apart (sample 6) and its found codes, taken by hand from the vcopair run.
- The crossings of the ranges (slow and cold at high VIN, fast and hot at low VIN, and the
  passives against the transistors) run block benches only, outside CI, with ``make crossings``.
  The loop runs at 1.98 V and -40 C at each process corner: the 5 mA rows, the 8 to 1 mA
  release and the 1 mA rest after a wake in CI, and the load step and the wake once, outside CI
  (note "Block benches at the crossings"). There the 1 to 8 mA step droops by 345, 523 and
  245 mV at tt, ss and ff, and VOUT rings at 8 mA by up to about 200 mV for 1.4 to 3.7 us after
  it (``signoff sim signoff/demi_droop.toml loadstep --corner X --at vdd=1.98 --at temp=-40`` on
  commit db40504; note "Fast corner setup slack lost to the down kick's bound"). The 1 mA rest
  runs with Gear's integration rule, since at ss there the trapezoidal rule's trajectory missed
  a cycle that Gear's found (note "Cycle at 1 mA at 1.98 V and -40 C").
- The full sweep of eight rest phases runs outside CI, with ``make droop-sweep``. CI runs the two
  worst phases at each corner. In the table's run the controller held only one of the two as
  asked at tt and at ff (the row droop_phases_placed): the droop there comes from one placed
  phase and one that the bench did not place.
- Noise was not simulated: ngspice devices are silent in transient, and the macro has no
  noise row.
- The loop simulates the controller's RTL through d_cosim, not its routed netlist. The routed
  controller is judged by static timing alone. At the slow corner the routed controller's
  slowest path (about 13.8 ns, the 4 ns period less the slack of -9.84 ns) is also longer than
  one CK_REF period (about 10.6 ns at 95 MHz, the ring_f0 row at ss), so the loop rows at ss hold
  for the RTL's timing, not for the routed controller.
- Supply rejection is a stretch row, simulated at tt only.
