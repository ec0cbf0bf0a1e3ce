converter pair figures with the 0 V point missing, which must fail
* expect Error: converter pair: points found 1111110011

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

set ref_0 = 20e-6
set out_0 = 20.5e-6
set ref_1 = 20e-6
set out_1 = 19e-6
set ref_2 = 20e-6
set out_2 = 22e-6
set ref_4 = 19.8e-6
set out_4 = 24.75e-6
source benches/measure/converter_pair.ctl
echo "floor_ratio = $&floor_ratio"
.endc
.end
