Wrapping gap counter is not a fault here
========================================

The first planted logic fault let the gap counter wrap after 63 cycles. It seemed to be caught,
but only because the saturation case of the controller bench drove the code down for 200 cycles,
which was too short for the gentler step law (G_MAX 64 against 256), so that case failed with or
without the fault. Once the case ran long enough, the bench passed with the wrapping counter too.

That is correct. The timeout flag is sticky until the next change, and the hold and the
proportional decay both read it, so a wrapped count never reaches the step or the proportional
term. The counter still saturates, as the design review asks, but the planted fault is now a sum
that wraps past the top of the accumulator, which the bench catches as a fall of the code.
