* Ideal switch array for the array figures

* Segment of 16 units of 2.5 kohm from VIN to VOUT at 1.40 V
vsupply vin 0 1.8
rsegment vin vout 156.25
vout vout 0 1.40

* Enable high from 2 to 22 ns, crossing 50 % at 2.05 and 22.05 ns
ven en_s6 0 pwl(0 0 2n 0 2.1n 1.8 22n 1.8 22.1n 0)

* Gate inside the array, a linear edge each way centred on the delay after the enable
.subckt stand_in_array delay_on=0.1n delay_off=0.25n fall=0.2n rise=0.4n
vgate gate_s6 0 pwl(0 1.8 {2.05n+delay_on-fall/2} 1.8 {2.05n+delay_on+fall/2} 0
+ {22.05n+delay_off-rise/2} 0 {22.05n+delay_off+rise/2} 1.8)
rgate gate_s6 0 1meg
.ends

* Leakage of 1.8 uA in power-down
vleak_supply vin_leak 0 1.8
rleak vin_leak 0 1meg

* 100 pF on a 1 V ramp through 1 ohm
vramp ramp_source 0 pwl(0 0 2n 0 22n 1)
rramp ramp_source cap 1
ccap cap 0 100p
