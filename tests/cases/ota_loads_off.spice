* test case for tests/test_netlist.py: the load gates are tied to vss instead of cmfb
* telescopic OTA with PMOS input pair and two choppers, SKY130
* written by weyr netlist from design/sky130/point.toml

.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss

* bias from ibias
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=48 mult=48
xbsn vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 mult=1
xbsm vbcm ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 mult=1
xbcm vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=3 m=1 mult=1
xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 m=1 mult=1
xbsk vbpc vbcm vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=3 m=1 mult=1
xbpc vbpc vbpc tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1.3 m=1 mult=1

* input pair in its own well, with dummies
xp1 d1p inp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 m=8 mult=8
xp2 d1n inn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 m=8 mult=8
xpd tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 m=4 mult=4

* chopper at the pair drains
xc1a d1p chopb s1a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4
xc1b d1n chopb s1b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4
xc1c d1p chop s1b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4
xc1d d1n chop s1a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4

* cascodes
xpc1 outn vbpc s1a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=8 mult=8
xpc2 outp vbpc s1b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=8 mult=8
xnc1 outn vbnc s2a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2
xnc2 outp vbnc s2b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2

* chopper at the load drains
xc2a s2a chop d2a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 mult=1
xc2b s2b chop d2b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 mult=1
xc2c s2a chopb d2b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 mult=1
xc2d s2b chopb d2a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 mult=1

* loads, steered by the CMFB
xl1 d2a vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 m=4 mult=4
xl2 d2b vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 m=4 mult=4

.ends
