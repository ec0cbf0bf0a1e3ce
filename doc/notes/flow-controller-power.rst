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
of the recurrence for timing removes most of the product registers. The quiescent bench must then
carry the controller as cells or as a current taken from the routed design.

The ``flow`` bench now reports power_uw with A and B toggling once in 64 cycles and pd and preset
held, the controller at rest. In ``.ci/run`` on a clean clone of commit 6a921db it gave 5.71 mW
at the CK_REF rate and 7.24 mW at 250 MHz, at the fast corner, on the routed design.
