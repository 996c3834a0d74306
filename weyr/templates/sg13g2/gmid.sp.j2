* gm/ID sweep of {{ devices | join(", ") }} at {{ corner.name }}
* written by weyr tables
.lib {{ library }} {{ section }}
.temp {{ corner.temp }}

* nmos terminals; every pmos terminal mirrors its nmos twin
vgs g 0 0
vds dn 0 0
vsb bn 0 0
egp gp 0 g 0 -1
edp dp 0 dn 0 -1
ebp bp 0 bn 0 -1

{% for device in instances %}
{{ device.name }} {{ "dp gp 0 bp" if device.pmos else "dn g 0 bn" }} {{ device.model }} w={{ device.width }}u l={{ device.length }}u
{% endfor %}

.control
* ngspice runs two OpenMP threads unless told, and they stall each other when runs share the cores
set num_threads=1
set appendwrite
{% for line in saves %}
save {{ line }}
{% endfor %}
foreach vsb_value {{ grid_vsb }}
  alter vsb dc = -$vsb_value
  dc vgs 0 {{ vgs_max }} {{ grid.vgs_step }} vds 0 {{ vds_max }} {{ grid.vds_step }}
  write dc.raw
  destroy all
end
quit
.endc

.end
