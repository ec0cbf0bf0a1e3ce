Rings pulled together in the drawn ring pair
============================================

The first drawing of ``ddr_vco_pair`` passed DRC, LVS and its own offset row, yet
``signoff sim signoff/demi_droop.toml ccorange --corner tt`` on the extracted core printed f0 =
98 MHz and a KVCO of 159 to 225 MHz/V, against 176 MHz and 397 MHz/V on the schematic. Between
VOUT = 1.38 and 1.42 V the two rings ran at one frequency, and f_REF moved with VOUT although VREF
was fixed, so the OUT ring was pulling the REF ring into lock. A copy of the extracted netlist in
which every capacitor between a REF net and an OUT net was moved to ground ran the rings apart again
(f_REF constant within 0.1 %, KVCO 287 MHz/V).

Three faults of the drawing added up:

- The OUT top-plate collector of the trim array sat 0.1 um closer to the right-hand dummy cells
  than the spacing rule, and touched them. The whole dummy ring, meant for vss, was therefore
  part of the OUT trimmed node (26 dummy capacitors extracted as ``out_4 out_4``), and every REF
  unit beside a dummy coupled to the OUT ring. LVS passed, since it drops shorted dummies and the
  extra metal only loads the node. The tie of the ring to vss had no via to the vss spine either.
- The two banks were interleaved unit by unit, so REF and OUT top-plate buses faced each other
  across every row gap. With the dummy ring mended the two trimmed nodes still coupled by
  14.2 fF.
- The tracks of the two rings' bias nets and of the trimmed stage's starve nodes ran side by
  side over the common-centroid starve devices (9.6, 8.1 and 8.2 fF).

The collectors now keep the spacing from the dummy cells, the tie has its via, the REF bank sits
on the left and the OUT bank on the right with a grounded strip between them, and a vin or vss
track runs between each pair of REF and OUT tracks over the starve devices. The largest coupling
between the rings is now 6.2 fF between the two PMOS bias nets, and none is left on the trimmed
nodes above 1.7 fF. Each bank keeps its own bits on a common centroid.

The wiring also added about 20 fF to each stage node, so the 2.35 x 2.35 um node capacitors were
removed from both rings. ``ccorange`` at tt on the extracted core then printed f0 = 134 MHz and a
KVCO of 317 MHz/V at 27 C and 288 MHz/V at 85 C, with f_REF still moving by 0.35 % over the
points near rest.
