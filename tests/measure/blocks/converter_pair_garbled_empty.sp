converter pair figures with no REF current at rest, which must fail
* expect Error: converter pair: no REF current at rest

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

set ref_0 = 0
set out_0 = 20.5e-6
set ref_1 = 0
set out_1 = 19e-6
set ref_2 = 0
set out_2 = 22e-6
set ref_3 = 20.2e-6
set out_3 = 14.14e-6
set ref_4 = 19.8e-6
set out_4 = 24.75e-6
source benches/measure/converter_pair.ctl
echo "offset_pct = $&offset_pct"
.endc
.end
