.param vcmi={{ bias.vcmi }} vcmo={{ bias.vcmo }} vrefp={{ bias.vrefp }} vrefn={{ bias.vrefn }}
.param vcmin={(vrefp + vrefn)/2}

vdd vdd 0 {vdd}
vss vss 0 0
{% if kit == "sg13g2" %}
* the reference current flows into ibias, where the NMOS diode sinks it
iref vdd ibias {{ '{' }}{{ bias.ibias_ua }}u*iref_scale{{ '}' }}
{% else %}
iref ibias vss {{ '{' }}{{ bias.ibias_ua }}u*iref_scale{{ '}' }}
{% endif %}
vvcmi vcmi vss {vcmi}
vvcmo vcmo vss {vcmo}
vvrefp vrefp vss {vrefp}
vvrefn vrefn vss {vrefn}

xdut inp inn outp outn fbp fbn vcmi vcmo vrefp vrefn ibias {{ controls | join(' ') }} vdd vss integrator
cloadp outp vss {cload}
cloadn outn vss {cload}
* a first guess of the operating point, which PSP otherwise finds only by source stepping; where the testbench
* sets a differential output (target), the guess follows it, because SKY130 at fs otherwise finds no op at +-0.3 V
{% if target_guess is defined %}
.nodeset v(outp)={vcmo+target/2} v(outn)={vcmo-target/2} v(fbp)={vcmo+target/2} v(fbn)={vcmo-target/2}
{% else %}
.nodeset v(outp)={vcmo} v(outn)={vcmo} v(fbp)={vcmo} v(fbn)={vcmo}
{% endif %}
+ v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi} v(xdut.ainp)={vcmi} v(xdut.ainn)={vcmi}
