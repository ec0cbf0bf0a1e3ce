Light-load ripple with single fine units
========================================

The array was redrawn with 15 single fine units in place of the binary groups of 8, 4, 2 and 1,
each with its own NAND2 driver, and with its drivers released by the controller's ``drive``
output as well as by ``pd``. The controller kept its step law and gave its fine code as a
thermometer. At 0.1 mA at ff the light-load ripple then missed its row, so the change was not
kept on main. It stands on the branch ``array-single-units``, to be merged with the controller
built as a shift register.

All figures come from ``signoff sim signoff/demi_droop.toml lightload --corner CORNER`` with the
extracted layout of ddr_vi_pair and ddr_vco_pair and the schematics of the other leaf cells. The
tt and ss run was on commit d0eba93, which has the same array as 36bcc60. The run with the drive
input tied to VIN was on a scratch copy of commit da72421, which itself gave 31.9 mV again.

====================================================  ======================  =================
Array                                                 Ripple at 0.1 mA, ff    Ripple, tt and ss
====================================================  ======================  =================
binary groups, released by pd (commit 881703e)        22.7 mV                 not rerun
single units, released by drive (commit 36bcc60)      31.9 mV                 11.1 mV worst
single units, drive input tied to VIN                 37.4 mV                 not run
====================================================  ======================  =================

At 0.1 mA the code sits at 0 and the load is carried by the dither unit alone, in bursts that the
first-order modulator makes from the code's fraction. One unit carries about 0.3 to 0.6 mA at ff
against the 0.1 mA load, so each burst lifts VOUT by several millivolts and the ripple is set by
how the fraction and the loop's occasional steps fall together. The two VOUT traces part by 1 mV
during the wake at 0.1 us and follow different cycles from then on, and the third array, which
differs from the second only in its release path, gave a third figure. The row was met at ff by
2.3 mV of margin, and that margin does not survive a change of the array's netlist.

The fix is in the light-load law rather than in the array: a dither unit of a fraction of a unit,
or a modulator that spreads its pulses, with the step floor and the proportional term sized for
0.1 mA at ff. It belongs with the controller built as a shift register, whose loop is tuned
again on transistors.
