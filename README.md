# demi-droop

demi-droop is a digital LDO hard macro on SKY130. It regulates VOUT at 1.40 V from a VIN of 1.62 to
1.98 V, for loads up to 8 mA from -40 to 85 C, with 200 pF of MIM capacitance on chip. It feeds the
power-gated voltage island of a processor core.

The loop measures its error in time. VREF and VOUT are each divided to 0.8 V and converted to a
current that starves a five-stage ring oscillator, so both rings rest near 150 MHz. The REF ring's
clock samples two taps of the OUT ring, 72 degrees apart, in two transistor flip-flops. The direction
in which their outputs step through four states gives the sign of VREF - VOUT, and the time between
steps gives its size. A controller on the REF clock turns this into a step on a 128-unit PMOS switch
array, with a step that grows as the beat period shrinks. The design follows the beat-frequency
quantizer of Kundu et al., "A Fully Integrated Digital LDO With Built-In Adaptive Sampling and Active
Voltage Positioning Using a Beat-Frequency Quantizer" (IEEE Journal of Solid-State Circuits, 2018),
Sections III to V.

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

Each CCO current is the converter's current clamped between about 0.6 and 1.4 of the rest current,
so f_OUT stays within 0.56 to 1.42 of f_REF for any VOUT and the sampled beat can't alias. The taps
split a beat into four states of 0.2, 0.3, 0.2 and 0.3 of a period. At each change of state the
controller estimates the beat period P from the gap since the last change and the width of the
state just left. It steps the accumulator by the present code times g(P), where g is G_MAX up to
P_KNEE cycles and falls as 1/P^2 beyond, and adds a proportional term of KP x w / gap units that
decays while the gap grows. Beyond a beat period of 64 cycles the loop holds. A change against the
last direction takes no step, and a change of both bits counts as two quarters in the last
direction. The fraction of the code drives one dither unit through a first-order sigma-delta.

| Parameter | Value | Set in |
|---|---|---|
| G_MAX | 64 (1/16 of the code per quarter) | rtl/ddr_ctrl.sv |
| P_KNEE | 6 cycles | rtl/ddr_ctrl.sv |
| KP | 2048 (8 unit-cycles) | rtl/ddr_ctrl.sv |
| Deadband | beat period above 64 cycles | rtl/ddr_ctrl.sv |
| Trim codes | held at the code found at tt, 27 C | spice/ddr_trim.spice |

The step law and the proportional term were tuned on the real-number loop model
(model/ddr_loop_model.sv) and checked on transistors. Why the proportional term is there is told
in doc/notes/loop-light-load-limit-cycle.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the core and top netlists, the controller's d_cosim view, and the trim codes |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number loop model |
| benches/ | ngspice testbenches and command benches |
| tests/ | the controller's benches, test inputs (cases) and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, design notes and the datasheet |

## Tools

The project needs `signoff`, the sign-off command installed on the build machines. It judges the
benches against the locked limits of the specification and is the project's only sign-off: a run is
signed off only when its last line reads SIGNOFF PASS. It also needs ngspice 45 with d_cosim, xschem,
Verilator, Icarus Verilog, Yosys, Tcl and the sky130A PDK under `$PDK_ROOT`.

## Testing

Run the whole check from the repository's root:

    make check

It netlists the schematics, builds the controller for d_cosim and as kit cells, runs the project's
own tests (the controller's summary parser, the measurement scripts, the block bench measurements,
the figure reader, the gate netlist converter and the sense lag measurement), and then runs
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
| release | settling to 2 %, overshoot | 8 to 1 mA in 0.5 us at 1 us |
| lightload | mean VOUT, ripple, droop of the step back | 8 to 0.1 mA in 0.5 us at 1 us, window 3 to 5 us, back to 8 mA in 0.5 us at 5 us |
| wakestep | droop | wake at 2 mA (700 ohm), then 2 to 8 mA in 0.5 us at 3 us |
| wakehigh | time into 1.40 V +- 3 %, VOUT at wake | 2 mA, VOUT from VIN, trim_ref 13 and trim_out 3 |
| startup | pd falling to the first CK_REF rising edge | divider, converters, rings and samplers alone |
| wake | time to 3 % of the final VOUT | 700 ohm (2 mA), pd falls at 0.1 us, VOUT from 0 V |
| quiescent | VIN current less the load | 1 mA, averaged over 4 to 6 us |
| pdcurrent | VIN current in power-down | pd high, VOUT held at 0 V, controller as kit cells |
| psrr | 1 MHz tone in VOUT against 100 mVpp on VIN | 5 mA |
| ccorange | f0, KVCO, clamp limits, front-end current | converter and rings, VOUT from 0 V to VIN |
| senselag | delay from a VOUT step to 90 % of the f_OUT change | steps to 1.55, 1.25, 1.40 and 1.37 V |
| vcopair | offset before and after the trim search | both inputs at 1.40 V, 20 mismatch samples |
| dff | resolve time over the aperture, clock to output | beat sampler alone |
| unitres | unit resistance, gate edge, power-down leakage | array at VOUT 1.40 V, at -40 and 85 C |
| model | droop and efficiency of the loop model | block figures from ccorange, senselag and unitres at the same corner |
| ctrl | failed checks, checks, unknown outputs | controller bench in Verilator and Icarus, reset test in Icarus |

Every loop bench feeds VIN through 1 ohm, VREF through 1 kohm, and pd, trim and preset pins through
1 kohm. A loop bench starts in power-down with no load, releases pd after 20 ns with the preset
code 4, and ramps its load in after wake.
