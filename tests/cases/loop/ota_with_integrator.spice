* ota
.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss
r1 outp outn 1meg
.ends
* integrator
.subckt integrator inp inn outp outn vdd vss
xota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss ota
.ends
