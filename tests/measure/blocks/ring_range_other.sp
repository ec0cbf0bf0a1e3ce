ring range figures from known frequencies, KVCO negative

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

* VOUT at 0 V, 1.38 V, 1.40 V, 1.42 V and VIN
set f_ref_0 = 151e6
set f_ref_1 = 149e6
set f_ref_2 = 160e6
set f_ref_3 = 147e6
set f_ref_4 = 152e6
set f_out_0 = 90.6e6
set f_out_1 = 160e6
set f_out_2 = 146e6
set f_out_3 = 150e6
set f_out_4 = 212.8e6
set current_2 = 3.1e-4
source benches/measure/ring_range.ctl

* Compare with the known answers
if abs(f0_mhz - 160) lt 0.01
  echo "check f0 = pass"
else
  echo "check f0 = fail $&f0_mhz"
end
if abs(kvco_mhz_per_v + 250) lt 0.1
  echo "check kvco = pass"
else
  echo "check kvco = fail $&kvco_mhz_per_v"
end
if abs(fmin_ratio - 0.6) lt 1e-4
  echo "check floor ratio = pass"
else
  echo "check floor ratio = fail $&fmin_ratio"
end
if abs(fmax_ratio - 1.4) lt 1e-4
  echo "check ceiling ratio = pass"
else
  echo "check ceiling ratio = fail $&fmax_ratio"
end
if abs(rest_ratio - 0.9125000) lt 1e-5
  echo "check rest ratio = pass"
else
  echo "check rest ratio = fail $&rest_ratio"
end
if abs(iq_ua - 310) lt 0.01
  echo "check current = pass"
else
  echo "check current = fail $&iq_ua"
end
.endc
.end
