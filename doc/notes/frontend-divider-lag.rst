Divider tap too slow for the loop
=================================

Each tap of ``ddr_divider_pair`` sees 137 kohm (240 kohm above it in parallel with 320 kohm below)
and about 65 fF of converter gate and resistor body, a time constant near 9 ns. In the first
``senselag`` run of the schematic at tt the tap alone took 21 ns to reach 90 % of a VOUT step, more
than half of the 37 ns lag that the bench printed.

Each ladder now has a MIM capacitor across its upper part only (4 units of 3.15 x 3.15 um,
87 fF), which is 4/3 of the capacitance on the tap, so the tap follows a VOUT step at once with
the resistive ratio of 4/7. The REF ladder has the same capacitor, so both paths stay matched. The
two capacitors add 174 fF (79 um2 of MIM). Since the lower side is the converter's gate rather than
a MIM capacitor, the ratio moves with the kit's MIM corner. In a transient of the schematic cells
with the rings stopped, the first part of a step was 6 % too large at ss and 7 % too small at ff,
and the error fell below 3 % within 20 ns.

A matched MIM capacitor across the lower part was tried first and dropped. Tied to ground, it held
the REF tap at VREF through power-down, so the REF converter still ran 40 % above its rest current
175 ns after release in a transient of the schematic cells at tt with the rings stopped. Tied to
the ladder's foot, it stepped the tap to about 1.0 V at release, but the larger capacitance
stretched the settling to a 50 ns time constant, and ``ccorange``, which starts to count 140 ns
after release, read f0 2 % high. With the upper capacitor alone, f_REF at tt is within 0.2 % of
its final value 120 ns after release.
