* test case for tests/test_sg13g2_ota.py: the PMOS load gates are tied to vdd instead of cmfb, so the loads are off
* telescopic OTA with NMOS input pair and two choppers, SG13G2
* written by weyr netlist from tests/cases/sg13g2/point.toml

.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss

* bias from ibias, which the bench feeds from vdd
xref ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
xtail tail ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 m=51
xbsp vbpc ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xbsm vbcm ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=3.7u l=2u ng=1 m=1
xbcm vbcm vbcm vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2
xbsk vbnc vbcm vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2
xbnc vbnc vbnc tail vss sg13_lv_nmos w=1.55u l=4u ng=1 m=1

* input pair on the substrate, so its body sits at vss, with dummies on the tail node
xp1 d1p inp tail vss sg13_lv_nmos w=5.5u l=0.5u ng=1 m=8
xp2 d1n inn tail vss sg13_lv_nmos w=5.5u l=0.5u ng=1 m=8
xpd tail tail tail vss sg13_lv_nmos w=5.5u l=0.5u ng=1 m=4

* chopper at the pair drains, straight when chop is high
xc1a d1p chop s1a vss sg13_lv_nmos w=10u l=0.13u ng=1 m=4
xc1b d1n chop s1b vss sg13_lv_nmos w=10u l=0.13u ng=1 m=4
xc1c d1p chopb s1b vss sg13_lv_nmos w=10u l=0.13u ng=1 m=4
xc1d d1n chopb s1a vss sg13_lv_nmos w=10u l=0.13u ng=1 m=4

* cascodes
xnc1 outn vbnc s1a vss sg13_lv_nmos w=10u l=0.25u ng=1 m=8
xnc2 outp vbnc s1b vss sg13_lv_nmos w=10u l=0.25u ng=1 m=8
xpc1 outn vbpc s2a vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=24
xpc2 outp vbpc s2b vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=24

* chopper at the load drains, straight when chop is high
xc2a s2a chopb d2a vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=4
xc2b s2b chopb d2b vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=4
xc2c s2a chop d2b vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=4
xc2d s2b chop d2a vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=4

* loads, steered by the CMFB
xl1 d2a vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=36
xl2 d2b vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=36

.ends
