* waveform whose time steps back
vmodel_vout vout 0 pwl(
+ 0.0000e+00 1.400000
+ 2.0000e-09 1.400000
+ 1.0000e-09 1.390000
+ )
