ring range figures with the 1.42 V point missing, which must fail
* expect Error: ring range: points found 11101111011

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

set f_ref_0 = 151e6
set f_ref_1 = 149e6
set f_ref_2 = 148e6
set f_ref_4 = 152e6
set f_out_0 = 105.7e6
set f_out_1 = 140e6
set f_out_2 = 148e6
set f_out_4 = 190e6
set current_2 = 2.7e-4
source benches/measure/ring_range.ctl
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
.endc
.end
