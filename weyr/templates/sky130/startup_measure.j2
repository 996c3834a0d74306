meas tran supply_mean avg i(vdd) from={{ from_ns }}n to={{ stop_ns }}n
let bias_pct = -supply_mean*1e6/$op_ua*100
echo "bias_pct = $&bias_pct"
