* OTA power-up: supply ramped from 0 V with the OTA held as the integrator's reset holds it
* written by weyr netlist from {{ source }}
.param vcmi={{ bias.vcmi }} vcmo={{ bias.vcmo }} ramp={{ configurations[0][1] }}n
* no KLU here: on the RC-extracted OTA it stalled with a time step too small 15 ns into the fast ramp

* the references and the chopper state come up with the supply; the operating point takes their DC values
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
vvcmi vcmi vss dc {vcmi} pwl(0 0 {ramp} {vcmi})
vvcmo vcmo vss dc {vcmo} pwl(0 0 {ramp} {vcmo})
vchop chop vss dc {vdd} pwl(0 0 {ramp} {vdd})
vchopb chopb vss 0

* reference current from a source of finite output resistance
iref ibias vss {{ '{' }}{{ bias.ibias_ua }}u*iref_scale{{ '}' }}
cref ibias vss {{ reference_cap }}
rref ibias vss {{ reference_res }}

* reset: summing nodes at vcmi, outputs at vcmo, load gates at vbcm, each through its switch
rinp inp vcmi {{ reset_sum }}
rinn inn vcmi {{ reset_sum }}
routp outp vcmo {{ reset_fb }}
routn outn vcmo {{ reset_fb }}
rcmfb cmfb vbcm {{ reset_cmfb }}

xdut inp inn outp outn cmfb chop chopb vbcm ibias vdd vss ota
cloadp outp vss {cload}
cloadn outn vss {cload}

.control
set num_threads=1
op
let op_ua = -i(vdd)*1e6
echo "op_ua = $&op_ua"
* a variable outlives the operating point's plot
set op_ua = "$&op_ua"
{% for name, ramp_ns, stop_ns, from_ns in configurations %}
* {{ name }}: supply up in {{ ramp_ns }} ns
alterparam ramp={{ ramp_ns }}n
reset
tran {{ step_ns }}n {{ stop_ns }}n 0 {{ max_step_ns }}n
{% include "sky130/startup_measure.j2" %}
{% endfor %}
.endc

.end
