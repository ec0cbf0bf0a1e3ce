Ring bias nets slow in a running ring
=====================================

With the divider compensated, ``senselag`` at tt still printed 20 ns, while a copy of the front end
with its rings stopped (starve devices held at mid-rail) settled in 9 ns. In the running ring each
starve device spends half of every cycle in triode, so its whole gate capacitance loads the bias
net, and ``bias_p_out`` took 20 ns to settle after a 30 mV step.

Every mirror on the sense path is now shorter. The ring's NMOS side is at L = 0.75 um (from 1 um),
its PMOS side at L = 0.35 um (from 0.5 um), and the PMOS diode gets twice the input current from a
doubled NMOS copy. The converter's PMOS units went from 2/1 to 1/0.5 um. Each change kept the
diode and its copies at one length. The front end draws 226 uA at tt in ``ccorange``, against
218 uA before.

The shorter ring devices lowered f0, and KVCO at the slow corner and 85 C fell to 249 MHz/V, below
its row. The node capacitors went from 3 x 3 to 2.55 x 2.55 um, and the ``ccorange`` runs of the
schematic then printed f0 = 162 MHz at tt and a KVCO of 271 MHz/V at that crossing.
