Clamp mirrors slewing from a rail
=================================

Both clamps of ``ddr_vi_pair`` worked by letting a diode cut off. Below the floor the OUT rise
diode carried nothing, so the floor source pulled ``head_out`` up to VIN, and the head had to slew
about 0.9 V back with the small current left over the floor before the ring followed VOUT again.
Below the ceiling the excess diode idled with ``ceil_out`` at 0.05 V, and took over 100 ns to
reach its threshold after a step to 1.55 V. In a DC sweep of the schematic cells at tt with the
rings stopped, ``head_out`` sat at 1.72 V with VOUT at 1.15 V, against 0.80 V at rest.

The floor source now reaches the head through an NMOS follower from VIN (12 units of 0.5/0.25 um).
It passes the whole floor current while the head is near rest, and gives way once the head comes
within one NMOS threshold of VIN. That point lies 0.17 to 0.31 V above the rest level at tt, ss
and ff from -40 to 85 C, since the NMOS and PMOS thresholds move together at those corners. With
VOUT at 1.15 V the head now stops at 1.03 V at tt.

Two biased gates came first. With the gate one unit above a head replica at 1/8 of the rest
density, the floor was soft (f_OUT/f_REF 0.68 at 1.15 V at tt), because the follower and the
rise diode then shared the converter current in a fixed ratio. At 1/64 of the rest density the
gate had to sit within 60 mV of VIN, which left its feed device in triode, so the gate now goes to
VIN directly.

Each ceiling node has a catch, an NMOS follower from VIN whose gate is set by a stack of 10 catch
units over 10 excess units fed with 0.1 I0ref. It feeds the ceiling sink below the ceiling, so
``ceil_out`` idles at 0.46 V at tt, about 0.1 V below its level at the ceiling. The catch lowers
the KVCO at 1.40 V by about 1 %, and the same catch on the REF side keeps the rest point matched.
