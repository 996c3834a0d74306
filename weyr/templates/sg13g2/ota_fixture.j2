.param vcmi={{ bias.vcmi }} vcmo={{ bias.vcmo }} swing={{ swing }}

vdd vdd 0 {vdd}
vss vss 0 0
* the reference current flows into ibias, where the NMOS diode xref sinks it
iref vdd ibias {{ '{' }}{{ bias.ibias_ua }}u*iref_scale{{ '}' }}
vchop chop vss {{ '{vdd}' if chop else '0' }}
vchopb chopb vss {{ '0' if chop else '{vdd}' }}

* output common mode held at vcmo by a bench servo on the PMOS load gates:
* a common mode above vcmo raises the gates, so the loads source less current;
* the servo stays within the rails like a real CMFB amplifier, since a load gate far above vdd
* lets gate-induced leakage hold the outputs at vdd in a second operating point
ecm cmfb vss value={min(max(v(vbcm) + 100*((v(outp)+v(outn))/2 - vcmo), 0), vdd)}

* unity feedback at DC through a level shift of vcmi - vcmo, its sign set by the output chopper:
* with chop high, inp drives xp1, whose drain reaches outn through xc1a and xnc1, so inp up pulls outn down
efbp fbp vss {{ 'outn' if chop else 'outp' }} vss 1
vshp fbp fbsp {vcmo-vcmi-swing}
lfbp fbsp dcp 1e12
efbn fbn vss {{ 'outp' if chop else 'outn' }} vss 1
vshn fbn fbsn {vcmo-vcmi+swing}
lfbn fbsn dcn 1e12

xdut inp inn outp outn cmfb chop chopb vbcm ibias vdd vss ota
cloadp outp vss {cload}
cloadn outn vss {cload}
