trim code distance with no OUT code, which must fail
* expect Error: trim distance: a trim code is missing

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

let trim_ref_code = 8
source benches/measure/trim_distance.ctl
echo "trim_inside = $&trim_inside"
.endc
.end
