* integrator
.subckt integrator inp inn outp outn vdd vss
xota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss ota
.ends
