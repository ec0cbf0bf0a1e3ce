Release overshoot on the extracted sense core
=============================================

The ``release`` bench ramps the load to 8 mA over 0.05 to 0.85 us and releases it to 1 mA in
0.5 us at 1 us. The overshoot is the highest VOUT after the edge less the mean VOUT over the
0.1 us before it, and the settling time is the last time that VOUT lies outside 2 % of its mean
over 5 to 6 us.

======== ============ ========== ============ =========== ================
Corner   VOUT before  Highest    Overshoot    Settling    Run
======== ============ ========== ============ =========== ================
tt       1.372 V      1.643 V    271.8 mV     1.25 us     commit fb303e4
ss       1.214 V      1.566 V    351.8 mV     1.14 us     commit 9ce2879
ff       1.379 V      1.581 V    201.9 mV     4.99 us     commit 9ce2879
======== ============ ========== ============ =========== ================

Each figure comes from ``signoff sim signoff/demi_droop.toml release --corner X`` with the
extracted layout of ddr_vi_pair and ddr_vco_pair. With only ddr_vi_pair extracted (commit
fe3616b) the same bench gave 121.7 mV and 0.75 us at tt. The overshoot row misses at every
corner and release_settle misses at ff.

Two things stand behind the figures. At ss the loop has not reached 8 mA by the release: VOUT is
still 186 mV low at 1 us, so the overshoot counts from a VOUT far below its rest and includes the
recovery from the ramp in. And the drawn rings rest at 66 to 118 MHz instead of near 150 MHz (see
loop-light-load), so the code comes down more slowly in time after the release. At ff VOUT is
last outside the 2 % band at 5.99 us, near the end of the run, so at 1 mA it does not stay inside
the band at all. The bench saves VOUT only, so whether the code cycles there has not been read. Both rows are run again once the rings are back near
150 MHz or the gains are rescaled to them.
