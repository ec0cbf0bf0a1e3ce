Wake from VOUT at VIN with the widest trim skew
===============================================

The ``wakehigh`` bench wakes the loop at 2 mA with VOUT starting at VIN, at the fast corner and
1.98 V, where the clamp ceiling brings f_OUT/f_REF nearest its alias limit of 1.45. The array
discharges VOUT in power-down, so the bench sets VOUT to VIN by an initial condition and releases
pd after 20 ns, before the discharge has moved it. The row wake_from_vin holds the time into
1.40 V +- 3 % to 5 us.

The skew is that of a real part. A trim skew only makes sense with the ring mismatch that it
cancels, so the bench runs the mismatch sample whose found codes lie furthest apart, with its own
mismatch and the codes found for it at tt. That is sample 6 of the ``vcopair`` run at tt: its
untrimmed f_OUT/f_REF error is -21.9 %, the search sets trim_ref to 15 and trim_out to 0, and its
trimmed offset at tt is 2.2 mV. The sense core comes first in the loop netlist in the same order
as in the ``vcopair`` deck, so the same seed draws the same mismatch there. That was compared
draw for draw on commit 21c3d97: an operating point of the ``vcopair`` deck of sample 6 at tt, as
``signoff sim signoff/demi_droop.toml vcopair --corner tt`` writes it (seed after the corner's
header, switch on ahead of it), and one of the deck that ``benches/wakehigh.tcl`` writes (seed
ahead of the header, switch on after the body), with the same cell netlists and the array and
output capacitor from their schematics, each listed the ``delvto`` of every MOSFET
(``show m : delvto``). The 328 values of the ``vcopair`` deck all appear in the wake deck, in the
same order and in one run, so each device of the sense core and the samplers gets the same draw.
The comparison ran in a scratch folder outside the repository and is not a test of the project.

``wakehigh`` is therefore a command bench (``benches/wakehigh.tcl``). It writes the deck
``benches/wakehigh.sp`` with its includes in line, and sets the kit's mismatch switch and the
seed of sample 6, exactly as signoff does for a sample of a row with mismatch, and the sample's
codes. Note that ngspice keeps the first seed option of a deck and the last value of a parameter,
so the seed is written ahead of the corner's header and the switch after it. When the ring pair
or its trim changes, you must take the sample and its codes again from a ``vcopair`` run at tt
(``signoff sim signoff/demi_droop.toml vcopair --corner tt``).

Results
-------

Each figure comes from ``signoff sim signoff/demi_droop.toml wakehigh --corner ff`` on the commit
named, with the extracted layout of ddr_vi_pair and ddr_vco_pair and the other leaf cells from
their schematics.

=========================================== ========= ============ ========== ==========
Bench and controller                        VOUT at   Mean VOUT,   Into       Commit
                                            pd fall   5 to 6 us    +- 3 %
=========================================== ========= ============ ========== ==========
codes 13 and 3, no mismatch                 1.972 V   1.354 V      5.98 us    fb303e4
sample 6 with codes 15 and 0, kept          1.972 V   1.421 V      5.97 us    e24976d
the same, p at 16 x min(code, 8)/8          1.972 V   1.422 V      5.39 us    143c8ce
the same, p at 8 x min(code, 2)/2           1.972 V   1.412 V      0.13 us    231e4b6
=========================================== ========= ============ ========== ==========

With its own mismatch the sample settles 21 mV high, not 46 mV low, and inside the band, so the
offset that the nominal deck showed was the skew alone. The trim found at tt leaves this residual
at ff. The row still misses, for another reason: at 2 mA at ff the loop cycles. In the run at
commit 143c8ce, with the enables saved, the code swings between 5 and 8 units and VOUT between
1.361 and 1.474 V to the end of the run, so VOUT leaves the band on its high side in every cycle.
This is the cycle of the release at 1 mA at ff (see Release settling on the extracted sense
core), where one unit is a large share of the load and the proportional term meets the extracted
sense lag. The first attempt capped p by the code at 8 units, which leaves a code of 5 to 8 with
10 to 16 unit-cycles and does not stop the cycle. The second holds p at 8 unit-cycles from a code
of 2 on. The code then settles at 7 by 1.5 us and VOUT stays within 1.407 and 1.431 V, but the
same setting raised the droop at every corner by about 90 mV and was not kept. The row stays open
with the controller as it is.
