meas tran final find vd at={{ final_ns }}n
* last sample outside the band between the phi2 edge and the end of the hold
let outside = abs(vd - final) gt {{ band }}
let held = (time ge {{ edge_ns }}n) and (time le {{ final_ns }}n)
let last = vecmax(time*outside*held)
let settle_ns = (last - {{ edge_ns }}n)*1e9
echo "settle_ns = $&settle_ns"
