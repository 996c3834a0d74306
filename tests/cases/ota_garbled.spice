* test case for tests/test_margins.py: a device parameter that is not a number
.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss
xl1 d2a cmfb vss vss sky130_fd_pr__nfet_01v8 w=abc l=3 m=4
.ends
