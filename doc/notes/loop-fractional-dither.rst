Fractional dither unit leaves a gap in the code
===============================================

One dither pulse moves VOUT by I_unit x T_CK / C, so a dither unit of half or a quarter of a
unit was tried on the loop model against the light-load ripple. The modulator keeps its
first-order sum of the code fraction, so a dither unit of size d gives a current of
(n + d x fraction) units for a code n + fraction. That map still rises with the code but jumps by
1 - d units at every integer, and no code gives a current inside the jump.

At 0.1 mA the load needs 0.17 of a unit at ff and 0.57 of a unit at tt. With d = 0.5 the tt
loop limit-cycles across the jump (light-load ripple 47.8 mV at tt, 34.3 mV with the chosen
proportional term), and with d = 0.25 the ff loop does the same (66.3 mV). The whole-unit dither
unit has no jump, so it stays, and the light-load ripple is closed by the proportional term
instead. A fraction of a unit would need a modulator that drives the whole-unit LSB as well, so
that every current between two integers can be reached.
