Sense lag of the extracted core
===============================

With both sense blocks drawn, ``signoff sim signoff/demi_droop.toml senselag --corner ss`` printed
a lag of 39.7 ns against the row's 20 ns, where the schematics of the same commit gave 19.3 ns.
The same bench with one block extracted at a time split the loss between them:

===================================== ====== ====== ====== ====== ======
Netlists at ss                        Step 0 Step 1 Step 2 Step 3 Step 4
===================================== ====== ====== ====== ====== ======
both schematics                       2.8    11.2   19.3   13.7   13.5
ddr_vi_pair extracted                 4.2    15.7   35.8   21.6   19.2
ddr_vco_pair extracted                6.2    19.6   24.4   17.1   17.9
both extracted                        8.3    29.2   39.7   19.1   29.9
===================================== ====== ====== ====== ====== ======

Lags are in ns. The steps take VOUT to 1.55, 1.25, 1.40, 1.37 and 1.40 V, so step 2 is the
recovery from the floor and step 3 is the small fall that a droop starts with. The bench takes one
reading per OUT cycle, about 11 ns at ss, so a single figure can move by one cycle.

The floor recovery is slow because of ``floor_out``, the node between the floor source and the
throttle follower. Below the floor the throttle stops passing the floor current and the floor
source pulls ``floor_out`` up to 1.53 V. On the way back only the difference between the converter
current and the floor current, about 2.3 uA at ss, discharges it and the head. A probe of both
netlists at ss showed ``floor_out`` back at 0.76 V 3 ns after the step in the schematic, and at
1.32, 1.04 and 0.73 V 3, 6 and 10 ns after it in the extracted layout. The layout adds about
18 fF of wire to ``floor_out`` (mostly the track under the interleaved floor units and its
coupling to ``head_out`` and ``catch``) and 27 fF to ``head_out``, against a few fF of junction in
the schematic. The ring pair adds 58 fF to each ring input and 63 fF to each PMOS bias net, which
run the height of the 200 um column.

Two changes were tried on the extracted core, each with the same ss run:

- The throttle at 3 units in place of 5 (schematic and layout), so the head stops closer to its
  rest level: 37.8 ns.
- The throttle row moved next to the head mirrors, which took ``floor_out`` from 17.8 to 15.5 fF:
  38.7 ns.

Neither is kept, since both are within one cycle of the drawn block. Earlier attempts on the
schematic are in frontend-clamp-floor-recovery and frontend-ring-bias-lag. The row sense_lag
stays open at 39.7 ns. The recovery needs ``floor_out`` held near its rest level at the floor,
which takes a catch biased from a replica of the head rather than from a rail, and the ring pair
needs its input and bias nets routed over a shorter column. Both change drawn sizes and wiring, so
the row waits for that redraw.
