* waveform cut off before its first point
vmodel_vout vout 0 pwl(
