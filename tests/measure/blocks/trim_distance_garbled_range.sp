trim code distance with an OUT code past the range, which must fail
* expect Error: trim distance: codes 8 and 16 are not both in 0 to 15

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

let trim_ref_code = 8
let trim_out_code = 16
source benches/measure/trim_distance.ctl
echo "trim_inside = $&trim_inside"
.endc
.end
