Slow recovery from the raised floor
===================================

With the floor raised from 0.6 to 0.7 of the rest current, a step of VOUT to 1.25 V reaches the
floor at ss, and the ``senselag`` step from 1.25 back to 1.40 V took 21.3 ns (schematic,
``signoff sim signoff/demi_droop.toml senselag --corner ss``), against the row's 20 ns. Below the
floor the OUT head rises until the throttle follower stops passing the floor current, and on
the way back the head has to slew down over that gap before the rise copy conducts again.

The throttle now has 5 units of 0.5/0.25 um in place of 14, so it needs more gate drive for the
same floor current and stops the head closer to its rest level. With 7 units the same run
printed 16.8 ns, with 7 longer units of 0.5/0.5 um 18.7 ns and with 14 of them 23.2 ns. Once the
converters became four separate 0.9 um segments, whose drains add to the head, 7 units gave
20.8 ns and 5 units 20.0 ns. The rest currents of the pair do not move with the throttle (the
``vipair`` bench printed offsets below 0.2 % at tt, ss and ff with 5 and with 7 units). Note that
the bench takes one reading per OUT cycle, about 9 ns at ss, so these lags are coarse.
