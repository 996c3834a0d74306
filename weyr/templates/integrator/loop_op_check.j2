let cm_out = (v(outp) + v(outn))/2
let cm_sum = (v(xdut.sump) + v(xdut.sumn))/2
let out_diff = v(outp) - v(outn)
let op_ok = 1
if abs(cm_out - {{ bias.vcmo }}) > {{ loop_tolerance }}
  echo "op check: output common mode $&cm_out V is not at vcmo"
  let op_ok = 0
end
if abs(cm_sum - {{ bias.vcmi }}) > {{ loop_tolerance }}
  echo "op check: summing-node common mode $&cm_sum V is not at vcmi"
  let op_ok = 0
end
if abs(out_diff - {{ target }}) > {{ loop_tolerance }}
  echo "op check: differential output $&out_diff V is not at its target"
  let op_ok = 0
end
