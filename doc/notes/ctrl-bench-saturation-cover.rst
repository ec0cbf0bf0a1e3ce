Testbench saturation cases not reached at large KP
==================================================

The first saturation scenario left the top at a beat of 60 cycles and came back at the same
beat. At ``KP`` 65535 the term stayed near 1092 LSB while the code left the top by only
2.5 units, so every step on the way back still clamped, and no applied code landed just
below the top without clamping. The bench now leaves and returns at a beat of 20 cycles, so
the code falls about 28 units, and counts a case as near an end within 4 units (1024 LSB).
Every end case is then reached at ``KP`` 256, 1024 and 65535. A top clamp where p is larger
than the code is checked only where the table can exceed half the range (``KP`` above
32768).
