meas tran final find vd at={{ final_ns }}n
* last sample outside the band between the phi2 edge and the end of the hold
let outside = abs(vd - final) gt {{ band }}
let held = (time ge {{ edge_ns }}n) and (time le {{ final_ns }}n)
let last = vecmax(time*outside*held)
let settle_ns = (last - {{ edge_ns }}n)*1e9
echo "settle_ns = $&settle_ns"
* outputs' common mode from vcmo where the step is held
let vc = (v(outp) + v(outn))/2 - v(vcmo)
meas tran out_cm find vc at={{ final_ns }}n
let out_cm_mv = out_cm*1000
echo "out_cm_mv = $&out_cm_mv"
