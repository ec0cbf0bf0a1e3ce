Wake from VOUT at VIN with the widest trim skew
===============================================

The ``wakehigh`` bench wakes the loop at 2 mA with VOUT starting at VIN, at the fast corner and
1.98 V, where the clamp ceiling brings f_OUT/f_REF nearest its alias limit of 1.45. The array now
discharges VOUT in power-down, so VOUT no longer floats up on its own. The bench therefore sets
VOUT to VIN by an initial condition and releases pd after 20 ns, before the discharge has moved it.

The trim codes are the widest skew that the trim search can leave. It moves trim_out and
trim_ref apart from 8 by half the correction each, and the row trim_inside keeps both codes at
least two steps inside their range, so the widest skew with the OUT ring fastest is trim_ref 13
and trim_out 3. The codes could not be read from a mismatch run, because the ``vcopair`` deck
gets no frequency from the extracted ring pair at tt (it needs 11 edges between 110 and 200 ns,
more than 111 MHz).

=============================== ===============
Figure                          ff, 1.98 V, 85 C
=============================== ===============
VOUT when pd falls              1.972 V
Mean VOUT over 5 to 6 us        1.354 V
Time into 1.40 V +- 3 %         never (5.98 us, the end of the run)
=============================== ===============

The figures come from ``signoff sim signoff/demi_droop.toml wakehigh --corner ff`` on commit
fb303e4, with the extracted layout of ddr_vi_pair and ddr_vco_pair. The loop comes down from VIN
and regulates, so the ceiling does not alias. It settles 46 mV low because the bench has no
mismatch: the skew that would cancel a sample's ring mismatch here moves the rings apart instead,
and the loop holds f_OUT = f_REF with the OUT ring ten steps fast. The row wake_from_vin therefore
misses. A bench that keeps the skew and its mismatch together needs the mismatch sample at the
fast corner with its own found codes.
