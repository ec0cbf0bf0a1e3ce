Controller clock power at rest
==============================

The quiescent_1ma row is measured with the controller in d_cosim, which draws no current, so it
holds the analog blocks, the samplers and the drivers alone (323 uA at tt in the last clean CI
run). The routed controller adds its own current, and that current is mostly its clock.

An OpenSTA session on the routed design of the ``flow`` bench (``signoff sim
signoff/demi_droop.toml flow --corner tt`` on commit c4e44a1, ``6_final.odb`` with its SPEF, at
``ff_n40C_1v95`` and a 6.667 ns clock) gave the power below.

==========================================  ==========  ==========  ==========
Switching activity                          Clock tree  Registers   Total
==========================================  ==========  ==========  ==========
OpenSTA's default                           1.08 mW     1.52 mW     12.2 mW
A and B once in 64 cycles, pd held          1.12 mW     1.18 mW     4.48 mW
every input held, the clock alone           1.12 mW     1.00 mW     2.12 mW
==========================================  ==========  ==========  ==========

With every input held, the clock tree and the clock pins of the controller's registers alone
draw about 2.1 mW, about 1.1 mA from 1.95 V. That is three times the 350 uA that the
quiescent row allows the analog blocks and drivers. The specification only reports the
controller's power, so the row is met as it stands, but the macro at rest draws far more than its
analog budget.

The cause is the register count of the present controller (about 200 flip-flops, most of them
look-up and product registers) clocked at CK_REF while the loop rests in its deadband. The fix
is in the architecture: the reference design ("A Fully Integrated Digital LDO With Built-In
Adaptive Sampling and Active Voltage Positioning Using a Beat-Frequency Quantizer", Section III)
lowers its sampling rate at rest, and "All-digital LDO regulator with adaptive clock technique"
gates the controller's clock at rest. Here the step and proportional registers can be clock-gated
once the timeout is set, leaving the decoder and the gap counter on CK_REF, and the restructure
of the recurrence for timing removes most of the product registers. The quiescent bench keeps
the controller in d_cosim, since its row holds the analog blocks and drivers alone and the
specification reports the controller's power on its own.

Fix: a clock gate at rest
-------------------------

The controller now gates the clock of its step registers (the code, p, the enables and every
look-up and product register, about 175 flip-flops) with the kit's integrated clock gate
(``sky130_fd_sc_hd__dlclkp_1``, placed through the flow's ``OPENROAD_CLKGATE`` map; in
simulation a latch and an AND). The clock runs while the wake flip-flops still hold the
controller, in the cycle of any change of A and B, and whenever the timeout is clear, soft start
is on or p is not zero. In every other cycle those registers would load what they hold, and the
look-up registers are not read before the cycle of the next change, which runs the clock and
loads them from the gap counter as before. The gap counter now holds its count once the timeout is
set, since the next change then takes no step whatever the gap, so its look-up logic stays still
too. The wake flip-flops, the sampled state, the gap counter, the timeout and the sigma-delta stay
on CK_REF. The first cut of the simulation latch used a non-blocking assignment, which Verilator
rejects in a latch (COMBDLY) when it builds the d_cosim library, so ``make cosim`` failed; the
latch now assigns with ``=``. The controller bench counts the gated edges (609 up to its long-gap case) and compares
every cycle with its model as before, and ``loadstep`` at tt gave the same 217 mV droop
(``signoff sim signoff/demi_droop.toml loadstep --corner tt`` with the RTL of commit 8638273).

The ``flow`` bench now takes the power from the routed design's own switching: it simulates the
routed netlist with the kit's functional cell models in Icarus (``benches/flow_rest_tb.sv``),
with A and B stepping one quarter at a time through a beat of 256 cycles, four times the
deadband's 64, so that every change comes after the timeout and no step is taken, and OpenROAD's
``report_power`` reads that run's dump at ``ff_n40C_1v95`` (``flow/rest_power.tcl``). The static
estimate used before cannot see the clock gate: it gave 6.01 mW for the gated design (before the
gap count was held) against 5.71 mW for the old one.

At ``ff_n40C_1v95``, on the routed designs of ``signoff sim signoff/demi_droop.toml flow --corner
tt`` on a clean clone of commit 5587d6c (no gate) and with the RTL and flow scripts of commit
8638273 (gate and held gap count). The deadband rows come from the bench's own rest run on each
routed design; the held rows from a scratch bench outside the repository that holds A and B and
dumps 1000 cycles after 1000 cycles of settling, with the same OpenROAD step:

=====================================  ==========  ==========
Controller at rest                     No gate     Gate
=====================================  ==========  ==========
deadband beat, 150 MHz                 3.14 mW     1.72 mW
deadband beat, 250 MHz                 5.24 mW     2.86 mW
A and B held, 150 MHz                  2.05 mW     0.60 mW
=====================================  ==========  ==========

With A and B held the clock tree and the remaining registers draw 0.45 and 0.14 mW. In the
deadband the look-up logic still switches for the cycles between a change and the timeout. The
1.72 mW at rest is about 0.88 mA from 1.95 V, still more than twice the 350 uA that the quiescent
row allows the analog blocks and drivers; the specification reports the controller's power and
sets no limit on it.

The gate costs timing at the slow corner: the worst setup slack went from -7.645 to -8.714 ns
and hold at the fast corner from +0.192 to +0.156 ns (same runs); in ``.ci/run`` on a clean clone
of commit 154c3ec, whose dither register differs only in form, the flow gave -8.154 and +0.088 ns
and 1.70 mW at rest, since the gated registers see
the clock through the gate. flow_setup_slack misses either way (note "Controller misses the 4 ns
period at the slow corner").
