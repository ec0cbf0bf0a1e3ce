Release overshoot on the extracted sense core
=============================================

The ``release`` bench releases the load from 8 to 1 mA in 0.5 us at 1 us. The overshoot is the
highest VOUT after the edge less the mean VOUT over the 0.1 us before it, and the row
release_overshoot holds it to 200 mV at every corner.

The loop rests at 8 mA before the edge. The bench loads the 8 mA rest code of each corner as the
preset (105 units at ss, 47 at tt, 28 at ff), starts VOUT at 1.40 V and draws 8 mA from the wake,
so VOUT dips once (to 1.06 V at ss) as the rings start, and from 0.5 us on it rests within 1.405
and 1.408 V at ss.

Results
-------

======== ============ ========== ============ =========== ==========
Corner   VOUT before  Highest    Overshoot    Settling    Commit
======== ============ ========== ============ =========== ==========
tt       1.403 V      1.529 V    125.3 mV     1.48 us     3b500b2
ss       1.406 V      1.529 V    123.0 mV     0.75 us     801d8aa
ff       1.393 V      1.541 V    147.2 mV     5.00 us     3b500b2
======== ============ ========== ============ =========== ==========

Each figure comes from ``signoff sim signoff/demi_droop.toml release --corner X`` on the commit
named, with the extracted layout of ddr_vi_pair and ddr_vco_pair and the other leaf cells from
their schematics. The two commits hold the same bench and controller. At ss VOUT peaks at 1.54 us,
just after the end of the edge, while the code comes down from 107 to 21 units. At ff the
settling row still misses, because the loop cycles at 1 mA (see Release settling on the extracted
sense core).

Cause of the former miss
------------------------

The first bench woke the loop from VOUT at 0 V with the preset code 4 and ramped the load to 8 mA
over 0.05 to 0.85 us. At ss the loop had not caught up with the ramp by 1 us, and VOUT sat 186 mV
below its rest on the first drawing of the ring pair. The overshoot then counted from that low
VOUT and included the recovery from the ramp, and the last clean CI run gave 202.1 mV at ss. A
release from rest is what the row names, so the bench now starts from rest at 8 mA.

Attempts
--------

=================================================== ======== ========== ==========
Change                                              Corner   Overshoot  Commit
=================================================== ======== ========== ==========
none, load ramped in after the wake (CI run)        ss       202.1 mV   bbf79da
loop rests at 8 mA before the edge, kept            ss       123.0 mV   801d8aa
the same, with p at 8 x min(code, 2)/2              ss       130.1 mV   231e4b6
=================================================== ======== ========== ==========

The row is met at every corner with the first attempt. A trial of the settling row that halved
the proportional term gave 137.3, 130.1 and 131.3 mV at tt, ss and ff (commit 231e4b6) and was
not kept.
