trim search with an untrimmed offset of -10.3 steps

.param offset_hz=-24.72e6 kvco_hz_per_v=300e6 lsb_ref_hz=2.4e6 lsb_out_hz=2.4e6
.include trim_stand_in.spice

.control
save v(ck_ref) v(tap0) v(half)
source benches/measure/trim_search.ctl

* Compare with the known answers, 10 codes apart the other way, with REF at 13; the untrimmed
* offset is negative, as the error is
if (trim_ref_code eq 13) * (trim_out_code eq 3)
  echo "check codes = pass"
else
  echo "check codes = fail $&trim_ref_code $&trim_out_code"
end
if trim_inside eq 2
  echo "check distance = pass"
else
  echo "check distance = fail $&trim_inside"
end
if abs(kvco_mhz_per_v - 300) lt 1
  echo "check kvco = pass"
else
  echo "check kvco = fail $&kvco_mhz_per_v"
end
if abs(offset_untrimmed_mv + 82.4) lt 0.2
  echo "check untrimmed offset = pass"
else
  echo "check untrimmed offset = fail $&offset_untrimmed_mv"
end
if abs(offset_trimmed_mv - 2.4) lt 0.1
  echo "check trimmed offset = pass"
else
  echo "check trimmed offset = fail $&offset_trimmed_mv"
end
if abs(untrimmed_error_pct + 13.733) lt 0.05
  echo "check untrimmed error = pass"
else
  echo "check untrimmed error = fail $&untrimmed_error_pct"
end
if abs(fmin_ratio_trimmed - 0.7) lt 0.002
  echo "check floor ratio = pass"
else
  echo "check floor ratio = fail $&fmin_ratio_trimmed"
end
if abs(fmax_ratio_trimmed - 1.4) lt 0.002
  echo "check ceiling ratio = pass"
else
  echo "check ceiling ratio = fail $&fmax_ratio_trimmed"
end
if abs(fhigh_ratio_trimmed - 1.3529) lt 0.002
  echo "check high ratio = pass"
else
  echo "check high ratio = fail $&fhigh_ratio_trimmed"
end
.endc
.end
