Slow start from pulled-up mirror gates
======================================

The first cells pulled every PMOS diode gate to VIN and the ring input diodes to ground in
power-down. At release, the first currents had to slew those gates, which carry the large mirror
areas, across most of the supply. In an ad-hoc transient of the schematics at tt the first rising
edge of OUT ring node 0 came 61 ns after pd fell.

The pulls are gone. A diode with no current sits near its own threshold and keeps its mirror off,
so the power-down current is unchanged (0.55 uA at ff, 85 C), and the first edge now comes 41 ns
after release in the same transient (44 ns with the final ring sizes). With the shorter
mirrors of frontend-ring-bias-lag, the first rising edge of ``ck_ref`` comes 10 ns after release
at tt.
