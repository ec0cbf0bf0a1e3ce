*ng_script
* Tone amplitude in VOUT

* Needs tone_hz, tone_from and tone_to (a whole number of periods) as vectors, after a transient
* that saved v(vout). The tone is found by correlation with a sine and a cosine over the window,
* on a linearized copy of VOUT, so the uneven time steps of the transient weigh nothing.
* linearize opens a new plot, so the window is carried over in shell variables.
set tone_hz_value = "$&tone_hz"
set tone_from_value = "$&tone_from"
set tone_to_value = "$&tone_to"
linearize v(vout)
let inside = (time ge $tone_from_value) * (time lt $tone_to_value)
let share = mean(inside)
let in_phase = mean(v(vout) * sin(2 * pi * $tone_hz_value * time) * inside) / share
let quadrature = mean(v(vout) * cos(2 * pi * $tone_hz_value * time) * inside) / share
let tone_pp = 4 * sqrt(in_phase^2 + quadrature^2)
