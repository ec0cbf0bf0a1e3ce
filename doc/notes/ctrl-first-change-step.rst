A step at the first change after rest breaks the deadband
=========================================================

The first change of (A, B) after a timeout only clears the timeout and restarts the gap
count. A step at that change would act up to a quarter of a beat earlier in a droop, so it was
tried as ``G_FIRST`` (a fixed share of the code, 64/1024 in the trial).

The controller bench then failed its hold checks: in the deadband cases (beat periods of 70
and 80 cycles) and after gaps of 260 cycles every change comes after a timeout, so every change
stepped and the code walked by about 3.5 units per quarter. On the loop model the same setting
raised the ripple at 5 mA from 7.1 to 46.1 mV at ff and lowered no droop (158, 161 and 143 mV
worst over the rest phases at ss, tt and ff, against 157, 150 and 155 mV), since a slow drift
inside the deadband now kicks the code as hard as a droop does.

``G_FIRST`` stays at 0, which removes the logic. The parameter is kept for the model trials.
