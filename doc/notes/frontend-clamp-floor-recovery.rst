Slow recovery from the raised floor
===================================

With the floor raised from 0.6 to 0.7 of the rest current, a step of VOUT to 1.25 V reaches the
floor at ss, and the ``senselag`` step from 1.25 back to 1.40 V took 21.3 ns (schematic,
``signoff sim signoff/demi_droop.toml senselag --corner ss``), against the row's 20 ns. Below the
floor the OUT head rises until the throttle follower stops passing the floor current, and on
the way back the head has to slew down over that gap before the rise copy conducts again.

The throttle now has 7 units of 0.5/0.25 um in place of 14, so it needs more gate drive for the
same floor current and stops the head closer to its rest level. The same run then printed
16.8 ns. Longer units of 0.5/0.5 um gave 18.7 ns, and 14 units of 0.5/0.5 um 23.2 ns.
