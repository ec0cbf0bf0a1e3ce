Light-load limit cycle of the step law
=======================================

With the step law alone (a step of the present code times g(P), g = 0.25 below P = 6), the
real-number loop model (``model/ddr_loop_model.sv`` with hand-set block figures: KVCO 300 MHz/V,
unit resistance 1.0 to 2.9 kohm) oscillated between about 0.4 V and 1.7 V at 5 mA, and with a
smaller g of 0.08 it still swung 0.47 V peak to peak at the fast corner and 1 mA.

The cause is the output pole. The switch array in triode and the 200 pF capacitor form a pole at
I_load / (C x headroom), which is only 1.4 MHz at 1 mA and 0.58 V of headroom. A step that is a
fixed share of the code gives a loop gain that doesn't fall with load, so at light load the
crossover lies far above that pole, and the one-cycle latency takes the remaining phase. Near rest
the quasi-static rule (one update moves VOUT by less than half the error) doesn't hold, because
VOUT hasn't yet answered the previous update when the next one comes.

The fix is the proportional term that the architecture allows. At each valid change the controller
adds KP x w / gap units in the direction of the change, which is proportional to the error that the
beat period stands for, and lets it decay as the gap in the new state grows. The term is additive in
units, so its transconductance doesn't grow with load and can't push the crossover into the latency
at 8 mA. With g = 0.08 below P = 8 and KP = 4 unit-cycles, the same model stayed within 19 mV peak
to peak at the fast corner and 1 mA, and drooped 128 to 168 mV for the 1 to 8 mA step. These model
figures came from hand-set block figures, not from block benches, and only steer the first
transistor runs.
