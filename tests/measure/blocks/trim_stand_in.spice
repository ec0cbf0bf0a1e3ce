* Ideal ring pair for the trim search

* Both rings rest at 180 MHz. Each deck sets offset_hz, kvco_hz_per_v and the trim steps
* lsb_ref_hz and lsb_out_hz, and f_OUT is clamped to 0.7 and 1.4 of f_REF.
.param vdd=1.8 vout_level=1.40 vout_top=0 trim_ref_code=8 trim_out_code=8
.func ref_hz() {180e6 - lsb_ref_hz*(trim_ref_code - 8)}
.func out_raw_hz() {180e6 + offset_hz + kvco_hz_per_v*(vout_level + vout_top*vdd - 1.40) - lsb_out_hz*(trim_out_code - 8)}
.func out_hz() {min(max(out_raw_hz(), 0.7*ref_hz()), 1.4*ref_hz())}

vhalf half 0 {vdd/2}
vclock ck_ref 0 pulse(0 {vdd} 3.1n 50p 50p {0.5/ref_hz() - 50p} {1/ref_hz()})
vtap tap0 0 pulse(0 {vdd} 1.7n 50p 50p {0.5/out_hz() - 50p} {1/out_hz()})
