* Ideal sampler for the clock to output and resolve figures

* Each deck sets the aperture of each data edge against its clock edge (aperture_rise and
* aperture_fall), the clock to output delays (clean_rise, clean_fall) and the longer delays
* within 2 ps of the aperture (slow_rise, slow_fall). Data later than the aperture is missed,
* and q moves over 50 ps.
.param vdd=1.8 period=6.667n edge=100p first=1n
.param offset_rise=-1n offset_fall=-1n
.csparam supply={vdd}
.csparam period={period}
.csparam first={first}

vck ck 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})

.func delay_rise() {abs(offset_rise - aperture_rise) < 2e-12 ? slow_rise : clean_rise}
.func delay_fall() {abs(offset_fall - aperture_fall) < 2e-12 ? slow_fall : clean_fall}
.func rise_at() {offset_rise < aperture_rise ? first + period + edge/2 + delay_rise() : 1}
.func fall_at() {offset_rise < aperture_rise ? (offset_fall < aperture_fall ? first + 2*period + edge/2 + delay_fall() : first + 3*period + edge/2 + clean_fall) : 2}
vq q 0 pwl(0 0 {rise_at()} 0 {rise_at() + 50p} {vdd} {fall_at()} {vdd} {fall_at() + 50p} 0)
