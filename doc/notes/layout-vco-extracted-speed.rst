Ring speed and current of the drawn ring pair
=============================================

The wiring of the drawn ring pair adds about 20 fF to each stage node and slows the ring edges.
With the coupling between the rings mended (see layout-vco-ring-coupling), the extracted core
still ran slower and drew more than the schematic. Each figure below is from
``signoff sim signoff/demi_droop.toml ccorange --corner X`` on the extracted V-I and ring pairs,
the KVCO at 85 C being the crossing that limits its row.

================================================ ======== ========= =================== ==========
Ring pair                                        f0 at tt f0 at ss  KVCO at ss, 85 C    Front end
================================================ ======== ========= =================== ==========
schematic with node capacitors                   176 MHz  113 MHz   not run here        286 uA
first drawing, node capacitors kept              98 MHz   not run   159 MHz/V (at tt)   348 uA
node capacitors removed                          134 MHz  92 MHz    214 MHz/V           348 uA
second buffer inverter on the used nodes only    138 MHz  95 MHz    231 MHz/V           317 uA
starve devices 10 % wider (not kept)             not run  102 MHz   244 MHz/V           ss +15 uA
================================================ ======== ========= =================== ==========

The front-end current is the ccorange supply at VOUT = 1.40 V and tt, except where marked. The
slower edges made the first inverter of every tap buffer conduct through for longer, so the
front end drew 62 uA more than the schematic. Only nodes 0 and 2 of each ring drive a clock or a
tap, so the second inverter now sits only there, and the other nodes keep the first inverter as
their equal load. The loop's quiescent current at 1 mA and tt (``signoff sim signoff/demi_droop.toml quiescent
--corner tt``) was 357 uA before that change, against the row's 350 uA, and 323 uA after it.

The KVCO row at ss and 85 C stays open at 231 MHz/V. Wider starve devices raise f0 and KVCO in
proportion, but the 25 % that the row needs would add about 35 uA to a quiescent current that
has no margin left. A shorter column for the ring pair, which would cut the wiring on the stage
nodes, is the way that costs no current.

The same runs printed a duty cycle of 53.4 % for tap 2 at ff, against the 47 to 53 % of its row,
while tap 0 stayed near 49.5 %. The first inverter of the node 2 buffers (both rings) went from
0.84 to 1.2 um of PMOS width, so it cuts a little above mid-rail, and ``ccorange`` then printed
50.6 % at tt and 52.0 % at ff.

