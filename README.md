# demi-droop

demi-droop is a digital LDO hard macro on SKY130. It regulates VOUT at 1.40 V from a VIN of 1.62 to
1.98 V, for loads up to 8 mA from -40 to 85 C, with 200 pF of MIM capacitance on chip. It feeds the
power-gated voltage island of a processor core, and it comes as schematics, two drawn sense blocks,
synthesisable controller RTL and the benches that sign it off.

The loop measures its error in time. VREF and VOUT are each divided to 0.8 V and converted to a
current that starves a five-stage ring oscillator. The REF ring's clock samples two taps of the OUT
ring, 72 degrees apart, in two transistor flip-flops. The direction in which their outputs step
through four states gives the sign of VREF - VOUT, and the time between steps gives its size. A
controller on the REF clock turns this into a step on a 128-unit PMOS switch array. The design
follows the beat-frequency quantizer of Kundu et al., "A Fully Integrated Digital LDO With Built-In
Adaptive Sampling and Active Voltage Positioning Using a Beat-Frequency Quantizer" (IEEE Journal of
Solid-State Circuits, 2018), Sections III to V.

```
 vref -1k- [divider] - [V-I] --i_ref--+--> [ring REF] --CK_REF-----------+--> controller clock
                                      | floor, ceiling                    |
 vout -+-- [divider] - [V-I] --i_out--+--> [ring OUT] --tap 0, tap 2----> [DFF A][DFF B] --A,B--> controller
       |                                                                                          |
       +--- 200 pF MIM --- load                      vin -- [128-unit PMOS array + drivers] <-- 12 enables
```

| Block | Cell | Source |
|---|---|---|
| Divider pair | ddr_divider_pair | xschem schematic |
| V-I converter pair with floor and ceiling clamp | ddr_vi_pair | xschem schematic, drawn in layout/ddr_vi_pair.tcl |
| Ring pair with trim | ddr_vco_pair | xschem schematic, drawn in layout/ddr_vco_pair.tcl |
| Beat samplers | ddr_dff | xschem schematic |
| Switch array and drivers | ddr_array | xschem schematic |
| Output capacitor | ddr_cout | xschem schematic |
| Controller | ddr_ctrl | rtl/ddr_ctrl.sv, run in ngspice through d_cosim |

## Results

The datasheet (doc/datasheet.rst) lists every row with its limit, figure, corner, status and
source, from `.ci/run` on a clean clone of commit 154c3ec (its `signoff run
signoff/demi_droop.toml`), with the extracted layout of ddr_vi_pair and ddr_vco_pair and the
other leaf cells from their schematics, at tt (1.80 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V,
85 C). The main function is met: the mean VOUT at 5 mA, its ripple, the settling after the load
step, the wake, the quiescent and power-down currents and the trimmed offset. The load step
droops 274 mV at ss against 200 mV, and the sense lag, KVCO at ss and 85 C, the ring mismatch,
the trim range, the settling after the release at ff, the wake from VOUT at VIN and the
controller's setup slack at the slow corner miss too. The model's droop lies within 20 %
of the transistor droop at every corner. Each open item, with its figure and the attempts made,
is in `signoff/pending`.

## Running it

Run the main job, the 1 to 8 mA load step at typical on the extracted sense core, from the
repository's root:

    make sim

It builds the netlists, the layouts and the controller, runs `loadstep` at tt and prints its
figures (droop and settling time) and the rows they meet or miss. Run the whole check with:

    make check

It runs the project's own tests and then `signoff run` on each configuration in `signoff/`. A
configuration is signed off only when its last line reads SIGNOFF PASS. While items stand in
`signoff/pending`, the macro's configuration ends with SIGNOFF OPEN.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | 1.62 to 1.98 V, feeds the array, the analog blocks and the controller |
| vss | ground | |
| vout | output | 1.40 V regulated, 200 pF on chip |
| vref | input | 1.40 V reference, 2.5 uA into the divider |
| pd | input | power-down, high is off, VIN levels |
| trim_ref[3:0], trim_out[3:0] | input | ring trim codes, VIN levels |
| preset[6:0] | input | array code loaded when pd falls |

## How the loop works

Each ring current is the converter's current clamped between about 0.7 and 1.2 of the rest
current, so f_OUT stays within about 0.69 to 1.22 of f_REF for any VOUT at every corner and the
sampled beat can't alias. The taps split a beat into four states of 0.2, 0.3, 0.2 and 0.3 of a
period. At each change of state the controller estimates the beat period P from the gap since
the last change and the width of the state just left. It steps the accumulator by the present
code times g(P), where g is G_MAX up to P_KNEE cycles and falls as 1/P^2 beyond, and adds a
proportional term of KP x w / gap units, scaled by the code up to 4 units, that decays while the
gap grows. Beyond a beat period of 64 cycles the loop holds. A change against the last direction
takes no step, and a change of both bits counts as two quarters in the last direction. Soft start
holds every step to one unit after a wake until the first reversal or the first timeout. The
fraction of the code drives one dither unit through a first-order sigma-delta.

| Parameter | Value | Set in |
|---|---|---|
| G_MAX | 64 (1/16 of the code per quarter) | rtl/ddr_ctrl.sv |
| P_KNEE | 6 cycles | rtl/ddr_ctrl.sv |
| KP | 4096 (16 unit-cycles), scaled by min(code, 4)/4 | rtl/ddr_ctrl.sv |
| Code floor in the step and p products | 1 unit | rtl/ddr_ctrl.sv |
| Deadband | beat period above 64 cycles | rtl/ddr_ctrl.sv |
| Trim codes | held at the code found at tt, 27 C | spice/ddr_trim.spice |

The step law and the proportional term were tuned on the real-number loop model
(model/ddr_loop_model.sv) and checked on transistors (doc/notes/loop-droop-levers.rst).

## Layout

The two blocks whose matching sets the offset are drawn, each by one Magic Tcl script that places
the kit's devices and wires them. Every loop and block bench of `signoff/demi_droop.toml`
simulates their extracted netlists, and the other leaf cells from their schematics.

| Cell | Matching | Size |
|---|---|---|
| ddr_vi_pair | converters as a common-centroid quad with end dummies, degeneration resistors interdigitated, REF and OUT mirror units interleaved | 65 x 61 um |
| ddr_vco_pair | REF stage k beside OUT stage k, starve devices of both rings common-centroid, each ring's trim bank common-centroid on its own side of a grounded split, dummy ring | 57 x 197 um |

![ddr_vi_pair](doc/ddr_vi_pair_layout.png)
![ddr_vco_pair](doc/ddr_vco_pair_layout.png)

Each drawn block has its own configuration of kind analog (`signoff/ddr_vi_pair.toml`,
`signoff/ddr_vco_pair.toml`) with DRC, LVS and one row on the block alone at three corners. What
the first drawings taught is in doc/notes/layout-*.rst.

## Controller flow

The controller is placed and routed by the stock OpenROAD flow in `$FLOW_HOME` with the sky130hd
platform. `flow/config.mk` holds the settings and `flow/ddr_ctrl.sdc` the constraints: a 4.0 ns
clock (250 MHz) on `clk`, a derate of 0.95 early and 1.05 late, and input delays on `a` and `b`
of 0.17 ns (min) and 0.41 ns (max), which are the beat samplers' clock to output at ff and ss,
measured from `clk` at the macro pin, so the flow's hold check covers them. `pd` is an
asynchronous reset and CK_REF is stopped while it is high, so `pd` and `preset` get a one-period
bound and no hold check. The platform's adder map is left out, since its ripple adders are slower
than the logic that ABC builds, and so are the stacked OR, NOR and majority gates, which are the
slowest cells at the slow corner.

The flow times and repairs two corners. The slow corner is `sky130_fd_sc_hd__ss_n40C_1v60`,
because at 1.60 V the cold library is the slower one: on the synthesised netlist of commit
7416d80 the worst setup slack was -7.67 ns with it against -6.03 ns with `ss_100C_1v60`. The
fast corner is `sky130_fd_sc_hd__ff_n40C_1v95`, because hold is worst where the cells are
fastest, and at 1.95 V the cold library is the faster one: the same netlist had a worst hold
slack of 0.195 ns with it against 0.210 ns with `ff_100C_1v95`.

The `flow` bench runs the stages in turn in its own folder and reads its figures from the flow's
reports with `benches/lib/flow_reports.tcl`: the period and the derate from the final SDC, the
worst setup and hold slack of both corners from a report that `flow/corners.tcl` writes after
routing, the routing DRC and antenna counts from the routing log, the slew, capacitance and fanout
violations from the final report, and the routed power at the fast corner at 150 MHz (the CK_REF
rate) and at 250 MHz with the controller at rest. That power comes from the routed design's own
switching: Icarus runs the routed netlist with the kit's functional cell models
(`benches/flow_rest_tb.sv`), A and B stepping one quarter at a time through a beat of 256 cycles,
inside the deadband, and `flow/rest_power.tcl` has OpenROAD read that run's dump. A report or log
that is missing or cannot be read fails the bench. It takes 10 to 13 minutes on two threads:

    signoff sim signoff/demi_droop.toml flow --corner tt

The corner is only a label here, since the flow sets its own Liberty corners. The figures below
are from `.ci/run` on a clean clone of commit 154c3ec. The routed design is clean
and meets hold, but setup misses by about 8.2 ns at the slow corner, because the controller's paths
are still several adders and a multiplier deep (doc/notes/flow-controller-timing.rst).

| Figure | Value |
|---|---|
| period_ns | 4.0 |
| derate_pct | 5 |
| setup_slack_ns | -8.154 (slow), +0.649 (fast) |
| hold_slack_ns | +0.269 (slow), +0.088 (fast) |
| violations | 0 |
| power_uw | 1700 at 150 MHz, fast corner, at rest |
| power_250mhz_uw | 2830 |

The controller gates the clock of its step registers at rest with the kit's integrated clock gate,
which lowers its power at rest from 3.14 to 1.72 mW at 150 MHz (gate-level runs of the routed
designs of commits 5587d6c and 8638273; 2.05 to 0.60 mW with A and B held, from a scratch run
outside the repository) and costs 0.5 to 1.1 ns of setup slack at the slow corner (-7.645 ns without it, -8.714 and -8.154 ns in two routed runs with it) (doc/notes/flow-controller-power.rst).
The quiescent bench does not hold the controller, which runs in d_cosim there.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the core and top netlists, the controller's d_cosim view, and the trim codes |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number loop model |
| benches/ | ngspice testbenches and command benches |
| flow/ | the controller's OpenROAD flow settings, constraints and report step |
| tests/ | the controller's benches, test inputs (cases) and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design notes and the datasheet |

## Tools

The project needs `signoff`, the sign-off command installed on the build machines. It judges the
benches against the locked limits of the specification and is the project's only sign-off: a run is
signed off only when its last line reads SIGNOFF PASS. It also needs ngspice 45 with d_cosim, xschem,
Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl with
tcllib and the sky130A PDK under `$PDK_ROOT`. The datasheet's curves also need gnuplot, which CI
does not run.

## Testing

Run the whole check from the repository's root:

    make check

It netlists the schematics, builds the controller for d_cosim and as kit cells, runs the project's
own tests (the controller's summary parser, the measurement scripts, the block bench measurements,
the figure reader, the flow report reader, the sense lag measurement and the datasheet scripts),
and then runs
`signoff run` on each configuration in `signoff/`. The items that are not met yet are listed in
`signoff/pending` and printed by CI; while any stands there, signoff ends with SIGNOFF OPEN, not
SIGNOFF PASS.

The benches work out their figures in scripts under `benches/measure/`, which they source. Each
script has test decks in `tests/measure/` that feed it ideal sources with a known answer. A deck
whose name contains `_garbled` feeds a stopped clock, a missing vector or a missing point, and
passes only if ngspice exits non-zero with the error named on its `* expect` line and prints no
figure. You can run the block scripts' decks alone, or a few by name:

    make block-measure-test
    tclsh tests/measure/blocks.tcl trim_search_known trim_distance_known

While working, you can run one bench at one corner:

    make all
    signoff sim signoff/demi_droop.toml regulate --corner tt

The datasheet (doc/datasheet.rst) takes its table and curves from a whole run. After `signoff
run signoff/demi_droop.toml`, or a CI run whose build folder you name in DATASHEET_BUILD, run:

    make datasheet DATASHEET_RUN=".ci/run on a clean clone of commit abc1234"

It runs the f_OUT/f_REF sweep of benches/datasheet.toml at tt, ss and ff, draws the curves into
doc/plots/ with scripts/datasheet_plots.tcl, and writes the table doc/datasheet_rows.rst with
scripts/datasheet_table.tcl. Both files are generated and committed with their generators.

The load step's rest phases are swept with `make droop-sweep`, which runs `loadstep` at tt, ss
and ff with each of the eight rest phases and writes its table into
doc/notes/loop-droop-sweep.rst, failures too. It takes about 25 minutes with three runs at once.

The controller's benches run on their own with `make ctrl-test`, and at one proportional gain with
`make -f mk/ctrl.mk ctrl-verilator ctrl-icarus CTRL_KP=N`.

## Benches

| Bench | Figures | Conditions |
|---|---|---|
| regulate | mean VOUT, ripple | 5 mA, mean and peak to peak over 4 to 6 us |
| loadstep | droop, settling to 2 % | 1 to 8 mA in 0.5 us, started between 0.8 and 1.8 us once the beat holds the rest phase, the two worst phases of the sweep at each corner |
| release | settling to 2 %, overshoot | 8 to 1 mA in 0.5 us at 1 us, from rest at 8 mA with the 8 mA rest code as preset |
| lightload | mean VOUT, ripple, droop of the step back | 8 to 0.1 mA in 0.5 us at 1 us, window 3 to 5 us, back to 8 mA in 0.5 us at 5 us |
| wakestep | droop | wake at 2 mA (700 ohm), then 2 to 8 mA in 0.5 us at 3 us |
| wakehigh | time into 1.40 V +- 3 %, VOUT at wake | command bench: 2 mA, VOUT from VIN, at ff with the mismatch of vcopair sample 6 and its found codes (trim_ref 15, trim_out 0) |
| startup | pd falling to the first CK_REF rising edge | divider, converters, rings and samplers alone |
| wake | time to 3 % of the final VOUT | 700 ohm (2 mA), pd falls at 0.1 us, VOUT from 0 V |
| quiescent | VIN current less the load | 1 mA, averaged over 4 to 6 us |
| pdcurrent | VIN current in power-down | pd high, VOUT held at 0 V, controller as kit cells from the flow's synthesis |
| psrr | 1 MHz tone in VOUT against 100 mVpp on VIN | 5 mA |
| ccorange | f0, KVCO, clamp limits, front-end current | converter and rings, VOUT from 0 V to VIN |
| senselag | delay from a VOUT step to 90 % of the f_OUT change | steps to 1.55, 1.25, 1.40 and 1.37 V |
| vcopair | offset before and after the trim search | both inputs at 1.40 V, 20 mismatch samples |
| dff | resolve time over the aperture, clock to output | beat sampler alone |
| unitres | unit resistance, gate edge, power-down leakage | array at VOUT 1.40 V, at -40 and 85 C |
| model | droop and efficiency of the loop model | block figures from ccorange, senselag and unitres at the same corner |
| ctrl | failed checks, checks, unknown outputs | controller bench in Verilator and Icarus, reset test in Icarus |
| flow | period, derate, worst setup and hold slack, violations, power | stock OpenROAD flow, sky130hd, slow and fast corners |

Every loop bench feeds VIN through 1 ohm, VREF through 1 kohm, and pd, trim and preset pins through
1 kohm. A loop bench starts in power-down with no load, releases pd after 20 ns with the preset
code 4, and ramps its load in after wake. The load step and the release instead start from
rest, with the rest code of their starting load as preset and VOUT at 1.40 V.
