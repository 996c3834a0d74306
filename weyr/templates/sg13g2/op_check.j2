let cm_in = (v(inp) + v(inn))/2
let cm_out = (v(outp) + v(outn))/2
let op_ok = 1
if abs(cm_in - {{ bias.vcmi }}) > {{ tolerance }}
  echo "op check: input common mode $&cm_in V is not at vcmi"
  let op_ok = 0
end
if abs(cm_out - {{ bias.vcmo }}) > {{ tolerance }}
  echo "op check: output common mode $&cm_out V is not at vcmo"
  let op_ok = 0
end
