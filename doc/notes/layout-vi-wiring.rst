Wiring faults in the first ddr_vi_pair layout
=============================================

The two rows of the converter quad face each other across one channel of source and drain
tracks, so that the upper row's stubs run down into it and the lower row's stubs run up. With
both rows on the same columns, a stub of the upper row and one of the lower row overlapped
wherever the upper stub's track lay below the lower stub's track, and LVS found head_ref shorted
to head_out and source_ref to source_out. The lower row is now moved right by 1.2 um, which
clears both contacts of each segment from those above (the two contacts at a segment boundary
are 0.69 um apart, so any move under 1.12 um lands a stub on one of them).

The resistor row first had the foot switches 0.4 um from the dummy resistors, and Magic's rules
flagged the poly resistor to diffusion spacing (poly.9, 0.48 um). The feet now sit 1.0 um from
the dummies.

The kit's device generators measure the box in internal units. While the script had set
``units microns`` for its own coordinates, the generators skipped every mcon as narrower than
0.17 um, and the resistors came out with no metal on their contacts. The script now sets
microns only while it reads the terminals of a generated device.
