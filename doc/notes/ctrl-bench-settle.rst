Testbench trend checks right after a rate change
================================================

The scenario checks (code never falls, never rises, or holds) failed for one or two
cycles after each change of drift rate. Changes already captured by the sampler
register reach the code up to two edges later, and the first gap after a rate change
spans both rates, so it can still give a step in a deadband case. Each drift now waits
two cycles before its trend is checked, and 40 cycles in the deadband cases. The
reference model checks every cycle, including the settling ones.

The p decay check and the dither window that starts with p set had the same fault after a
phase placement. A change sampled before the placement raised p one cycle into the decay
check, and moved the code in the first cycle of the window. Both now start two cycles after
the placement.
