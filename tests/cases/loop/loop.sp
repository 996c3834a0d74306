* loop gain of the integrator in phi2, two configurations
xdut inp inn outp outn integrator
.control
op
if op_ok > 0
  ac dec 10 1 10g
  meas ac dc_gain_db find vdb(gain) at=10
  echo "phase_margin_deg = $&phase_margin_deg"
end
op
if op_ok > 0
  ac dec 10 1 10g
  meas ac dc_gain_db find vdb(gain) at=10
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
