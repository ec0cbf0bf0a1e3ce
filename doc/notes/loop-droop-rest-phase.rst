Droop set by the rest phase
===========================

The first ``loadstep`` run at ss after the sense path was sped up drooped 212 mV, against 177 mV
at tt and 141 mV at ff (transistor schematics with the d_cosim controller, G_MAX 64, P_KNEE 6,
KP 2048). The loop model with the same block figures gave 136 to 145 mV at ss for eight different
step times.

In the transistor run the beat sat at rest on the boundary between the states 11 and 01. When the
load ramp began, the OUT phase moved away from that boundary, across the whole of state 11, before
the first change of (A, B) arrived 69 ns after the edge. The first change after a rest only clears
the timeout, so the first step came at 78 ns, with VOUT already 130 mV low. The tap buffers give
tap0 and tap2 a duty cycle of 56 % at ss, so state 11 spans 0.36 of a beat instead of 0.3, which
is the worst case of the rest phase and makes it longer.

Two fixes are open. Sizing the tap buffers for a 50 % duty cycle brings the widest quarter back to
0.3 of a beat. Decoding all five taps of the OUT ring, the step that the architecture keeps for a
droop that misses after tuning, cuts the widest sector to about 0.1 of a beat. Until one of them
lands, the droop row stays open at ss.
