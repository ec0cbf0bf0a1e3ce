trim search with an OUT ring deaf to VOUT, which must fail
* expect Error: trim search: f_OUT - f_REF does not rise with VOUT

.param offset_hz=24.72e6 kvco_hz_per_v=0 lsb_ref_hz=2.4e6 lsb_out_hz=2.4e6
.include trim_stand_in.spice

.control
save v(ck_ref) v(tap0) v(half)
source benches/measure/trim_search.ctl
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_inside = $&trim_inside"
.endc
.end
