Testbench phase jumps read as reversals
=======================================

The 90 degree cases first set the OUT phase directly to a fixed offset in the cycle.
That jump could move the phase backwards, or forwards by more than half a beat, and the
controller correctly read it as a change in the other direction. The code then moved
against the expected trend (it rose to 127 in the case meant to drive it down).
The testbench now moves the phase by less than a quarter in the drift direction
(``align``), or within its present state (``center``, ``near_end``), so a placement
never looks like a reversal.
