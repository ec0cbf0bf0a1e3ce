converter pair figures from known currents, OUT below REF at rest

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

* OUT tap at 0.80 V, 0.79 V, 0.81 V, 0 V and VIN x 4/7
set ref_0 = 20e-6
set out_0 = 19.5e-6
set ref_1 = 20e-6
set out_1 = 18e-6
set ref_2 = 20e-6
set out_2 = 20e-6
set ref_3 = 19e-6
set out_3 = 11.4e-6
set ref_4 = 21e-6
set out_4 = 29.4e-6
source benches/measure/converter_pair.ctl

* Compare with the known answers
if abs(rest_ua - 20) lt 0.001
  echo "check rest current = pass"
else
  echo "check rest current = fail $&rest_ua"
end
if abs(offset_pct - 2.5) lt 0.001
  echo "check offset = pass"
else
  echo "check offset = fail $&offset_pct"
end
if abs(gain_per_v - 2.8571) lt 0.001
  echo "check gain = pass"
else
  echo "check gain = fail $&gain_per_v"
end
if abs(floor_ratio - 0.6) lt 1e-4
  echo "check floor ratio = pass"
else
  echo "check floor ratio = fail $&floor_ratio"
end
if abs(ceiling_ratio - 1.4) lt 1e-4
  echo "check ceiling ratio = pass"
else
  echo "check ceiling ratio = fail $&ceiling_ratio"
end
.endc
.end
