Light load on the extracted sense core
======================================

The ``lightload`` bench releases the load from 8 to 0.1 mA in 0.5 us at 1 us, takes the mean and
peak-to-peak VOUT over 3 to 5 us, and then steps the load back to 8 mA in 0.5 us at 5 us. The
mean and the ripple are held to the limits of the 5 mA rows. The droop of the step back is a
stretch row.

======== ========= ========== ===================== =========================
Corner   Mean VOUT Ripple     Droop, 0.1 to 8 mA    Run
======== ========= ========== ===================== =========================
tt       1.392 V   121.2 mV   3.84 V                commit fb303e4
ss       1.438 V   79.1 mV    4.71 V                commit 9ce2879
ff       1.401 V   77.7 mV    2.68 V                commit 9ce2879
======== ========= ========== ===================== =========================

Each figure comes from ``signoff sim signoff/demi_droop.toml lightload --corner X`` with the
extracted layout of ddr_vi_pair and ddr_vco_pair and the other leaf cells as schematics. With
only ddr_vi_pair extracted (commit fe3616b) the same bench gave 5.8 mV of ripple at tt, a mean
of 1.386 V and a droop of 2.28 V. The mean holds at every corner, and the ripple misses at every
corner.

Ripple
------

The ripple rose by a factor of 20 at tt when the ring pair was extracted. The drawn rings rest
at about 100 MHz at tt, 66 MHz at ss and 118 MHz at ff (REF clock over 0.3 to 0.4 us in the
``loadstep`` runs), against the 150 MHz that the controller's gains were set for. A dither pulse
grows with the REF period, to about 25 mV at ff (0.58 mA for 8.5 ns into 200 pF), but the ripple
is three to twelve times one pulse at every corner, so most of it is a limit cycle of the code. The bench saves VOUT only, so the code of the cycle has not
been read yet. The lightload_ripple row stays open until the rings are back near 150 MHz or the
gains are rescaled to the drawn rings, and then it is run again with the enables saved.

Droop from 0.1 mA
-----------------

At 0.1 mA the code rests at 0 or 1. The proportional term is scaled by min(code, 4) / 4, so it is
zero at code 0, and the step is the code floor of 1 unit times G_MAX, one sixteenth of a unit a
quarter. From one unit the code needs about 60 quarters to reach the 40 or so units that 8 mA
takes, which is several hundred nanoseconds, while 8 mA drains the 200 pF at 40 V/us. The ideal
current source of the bench then pulls VOUT far below ground. The fix lies in the step law at a low
code, for example a code floor of several units in the step and p products when the beat period
is short, which the first cut had (4 units) before the floor was lowered to 1 for the light-load
ripple. The row is a stretch row and gates nothing.
