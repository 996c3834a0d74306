* telescopic OTA with PMOS input pair and two choppers, SKY130
* written by weyr netlist from {{ source }}

.subckt ota inp inn outp outn cmfb chop chopb vbcm ibias vdd vss

* bias from ibias
xref ibias ibias vdd vdd {{ ota.reference | device }}
xtail tail ibias vdd vdd {{ ota.tail | device }}
xbsn vbnc ibias vdd vdd {{ ota.bias_source | device }}
xbnc vbnc vbnc vss vss {{ ota.ncas_diode | device }}
xbpc vbpc vbpc tail vdd {{ ota.pcas_diode | device }}
xbsk vbpc vbcm vss vss {{ ota.branch_sink | device }}

* CMFB reference: the load's own finger at the load's current density and drain voltage, fed by
* fingers of the tail's mirror whose drains sit at the tail's drain voltage
xbsm vtr ibias vdd vdd {{ ota.cm_source | device }}
xbtl vbcm vbpc vtr vdd {{ ota.cm_level | device }}
xbcc vbcm vbnc vrd vss {{ ota.cm_cascode | device }}
xbcm vrd vbcm vss vss {{ ota.cm_replica | device }}

* start-up: while the tail is dead vbpc sits near vdd and this passes the replica's source current into vbcm;
* once biased vbpc lies below vbcm and it is off
xbsu vtr vbpc vbcm vss {{ ota.startup | device }}

* input pair in its own well, with dummies
xp1 d1p inp tail tail {{ ota.pair | device }}
xp2 d1n inn tail tail {{ ota.pair | device }}
xpd tail tail tail tail {{ ota.pair | device(m=pair_dummies) }}

* chopper at the pair drains
xc1a d1p chopb s1a vdd {{ ota.pchop | device }}
xc1b d1n chopb s1b vdd {{ ota.pchop | device }}
xc1c d1p chop s1b vdd {{ ota.pchop | device }}
xc1d d1n chop s1a vdd {{ ota.pchop | device }}

* cascodes
xpc1 outn vbpc s1a vdd {{ ota.pcas | device }}
xpc2 outp vbpc s1b vdd {{ ota.pcas | device }}
xnc1 outn vbnc s2a vss {{ ota.ncas | device }}
xnc2 outp vbnc s2b vss {{ ota.ncas | device }}

* chopper at the load drains
xc2a s2a chop d2a vss {{ ota.nchop | device }}
xc2b s2b chop d2b vss {{ ota.nchop | device }}
xc2c s2a chopb d2b vss {{ ota.nchop | device }}
xc2d s2b chopb d2a vss {{ ota.nchop | device }}

* loads, steered by the CMFB
xl1 d2a cmfb vss vss {{ ota.load | device }}
xl2 d2b cmfb vss vss {{ ota.load | device }}

.ends
