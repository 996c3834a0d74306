* telescopic OTA with NMOS input pair and two choppers, SG13G2
* written by weyr netlist from {{ source }}

.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss

* bias from ibias, which the bench feeds from vdd
xref ibias ibias vss vss {{ ota.reference | device }}
xtail tail ibias vss vss {{ ota.tail | device }}
xbsp vbpc ibias vss vss {{ ota.bias_source | device }}
xbpc vbpc vbpc vdd vdd {{ ota.pcas_diode | device }}
xbnc vbnc vbnc tail vss {{ ota.ncas_diode | device }}
xbsk vbnc vbcm vdd vdd {{ ota.branch_sink | device }}

* CMFB reference: the load's own finger at the load's current density and drain voltage, fed by
* fingers of the tail's mirror whose drains sit at the tail's drain voltage
xbsm vtr ibias vss vss {{ ota.cm_source | device }}
xbtl vbcm vbnc vtr vss {{ ota.cm_level | device }}
xbcc vbcm vbpc vru vdd {{ ota.cm_cascode | device }}
xbcm vru vbcm vdd vdd {{ ota.cm_replica | device }}

* input pair on the substrate, so its body sits at vss, with dummies on the tail node
xp1 d1p inp tail vss {{ ota.pair | device }}
xp2 d1n inn tail vss {{ ota.pair | device }}
xpd tail tail tail vss {{ ota.pair | device(m=pair_dummies) }}

* chopper at the pair drains, straight when chop is high
xc1a d1p chop s1a vss {{ ota.nchop | device }}
xc1b d1n chop s1b vss {{ ota.nchop | device }}
xc1c d1p chopb s1b vss {{ ota.nchop | device }}
xc1d d1n chopb s1a vss {{ ota.nchop | device }}

* cascodes
xnc1 outn vbnc s1a vss {{ ota.ncas | device }}
xnc2 outp vbnc s1b vss {{ ota.ncas | device }}
xpc1 outn vbpc s2a vdd {{ ota.pcas | device }}
xpc2 outp vbpc s2b vdd {{ ota.pcas | device }}

* chopper at the load drains, straight when chop is high
xc2a s2a chopb d2a vdd {{ ota.pchop | device }}
xc2b s2b chopb d2b vdd {{ ota.pchop | device }}
xc2c s2a chop d2b vdd {{ ota.pchop | device }}
xc2d s2b chop d2a vdd {{ ota.pchop | device }}

* loads, steered by the CMFB
xl1 d2a cmfb vdd vdd {{ ota.load | device }}
xl2 d2b cmfb vdd vdd {{ ota.load | device }}

.ends
