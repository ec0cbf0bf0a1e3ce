trim search with trim codes that move neither ring, which must fail
* expect Error: trim search: the trim codes do not move f_OUT - f_REF

.param offset_hz=24.72e6 kvco_hz_per_v=300e6 lsb_ref_hz=0 lsb_out_hz=0
.include trim_stand_in.spice

.control
save v(ck_ref) v(tap0) v(half)
source benches/measure/trim_search.ctl
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_inside = $&trim_inside"
.endc
.end
