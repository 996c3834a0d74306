* ota under another name
.subckt ota_rc inp inn outp outn cmfb chop chopb vbcm ibias vdd vss
r1 outp outn 1meg
.ends
