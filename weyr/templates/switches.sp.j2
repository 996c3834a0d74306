* on-resistance of one finger of each network switch at {{ corner.name }}
* written by weyr size
.lib {{ models }} {{ section }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vss vss 0 0

* each finger passes its node with {{ probe_mv }} mV across it, gate at the far rail
{% for probe in probes %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ probe.drain }}
vs{{ loop.index0 }} s{{ loop.index0 }} 0 {{ probe.source }}
x{{ loop.index0 }} d{{ loop.index0 }} {{ probe.gate }} s{{ loop.index0 }} {{ probe.body }} {{ probe.device }}
{% endfor %}

.control
set num_threads=1
op
{% for probe in probes %}
print i(vd{{ loop.index0 }})
{% endfor %}
.endc

.end
