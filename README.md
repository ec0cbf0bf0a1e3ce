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

It netlists the schematics, builds the controller for d_cosim, runs the project's own tests, and then
runs `signoff run` on each configuration in `signoff/`. The items that are not met yet are listed in
`signoff/pending` and printed by CI; while any stands there, signoff ends with SIGNOFF OPEN, not
SIGNOFF PASS.

While working, you can run one bench at one corner:

    make all
    signoff sim signoff/demi_droop.toml regulate --corner tt
