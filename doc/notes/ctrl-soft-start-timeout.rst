Soft start that never ended after a loaded wake
===============================================

Soft start holds every step to one unit until the first reversal, so that a wake from a
preset code cannot overshoot. A wake into a load (2 mA at ss) can climb into the deadband
from below and rest there, since one unit moves VOUT by less than the deadband is wide. No
reversal then comes, soft start stays on, and the next load step is taken with one-unit steps
and no proportional term.

Soft start now also ends one edge after the first timeout, which is the sign that the loop has
come to rest. The controller bench case ``loaded_wake_*`` wakes, ramps the code up in soft
start, rests in the deadband with the beat slower than 64 cycles and no reversal, and then
checks that soft start is off and that the next load step moves the code by more than one unit
a quarter with proportional kicks. With the old rule the same case fails on "soft start still
on after the first timeout" and on the reference model's step sizes.
