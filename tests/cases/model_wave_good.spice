* known waveform: droop 0.150 V at 1.05 us, 20 mV ripple about 1.400 V over 4 to 6 us
vmodel_vout vout 0 pwl(
+ 0.0000e+00 1.400000
+ 5.0000e-07 1.200000
+ 9.0000e-07 1.400000
+ 9.1000e-07 1.400000
+ 9.2000e-07 1.400000
+ 9.3000e-07 1.400000
+ 9.4000e-07 1.400000
+ 9.5000e-07 1.400000
+ 9.6000e-07 1.400000
+ 9.7000e-07 1.400000
+ 9.8000e-07 1.400000
+ 9.9000e-07 1.400000
+ 1.0000e-06 1.400000
+ 1.0200e-06 1.330000
+ 1.0500e-06 1.250000
+ 1.0800e-06 1.300000
+ 1.5000e-06 1.380000
+ 3.0000e-06 1.400000
+ 4.0000e-06 1.390000
+ 4.1000e-06 1.410000
+ 4.2000e-06 1.390000
+ 4.3000e-06 1.410000
+ 4.4000e-06 1.390000
+ 4.5000e-06 1.410000
+ 4.6000e-06 1.390000
+ 4.7000e-06 1.410000
+ 4.8000e-06 1.390000
+ 4.9000e-06 1.410000
+ 5.0000e-06 1.390000
+ 5.1000e-06 1.410000
+ 5.2000e-06 1.390000
+ 5.3000e-06 1.410000
+ 5.4000e-06 1.390000
+ 5.5000e-06 1.410000
+ 5.6000e-06 1.390000
+ 5.7000e-06 1.410000
+ 5.8000e-06 1.390000
+ 5.9000e-06 1.410000
+ 6.0000e-06 1.390000
+ )
