trim code distance at both ends of the range, each end on either ring

* A source and a resistor for an operating point, since batch mode needs an analysis
vone one 0 1
rone one 0 1k

.control
op

* Pairs of REF and OUT codes with their distance, each pair in both orders
compose refs values 0 8 15 8 2 8 13 8 3 13 6 11 7
compose outs values 8 0 8 15 8 2 8 13 13 3 11 6 8
compose answers values 0 0 0 0 2 2 2 2 2 2 4 4 7
let case = 0
while case lt length(refs)
  let trim_ref_code = refs[case]
  let trim_out_code = outs[case]
  source benches/measure/trim_distance.ctl
  if trim_inside eq answers[case]
    echo "check codes $&trim_ref_code and $&trim_out_code = pass"
  else
    echo "check codes $&trim_ref_code and $&trim_out_code = fail $&trim_inside"
  end
  let case = case + 1
end
.endc
.end
