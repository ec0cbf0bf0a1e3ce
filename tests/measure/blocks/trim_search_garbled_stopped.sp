trim search with an OUT ring that never toggles, which must fail
* expect Error: ring frequency: figures found 10

.param vdd=1.8 vout_level=1.40 vout_top=0 trim_ref_code=8 trim_out_code=8
vhalf half 0 {vdd/2}
vclock ck_ref 0 pulse(0 {vdd} 3.1n 50p 50p {3.3333n - 50p} 6.6667n)
vtap tap0 0 dc 0

.control
save v(ck_ref) v(tap0) v(half)
source benches/measure/trim_search.ctl
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_inside = $&trim_inside"
.endc
.end
