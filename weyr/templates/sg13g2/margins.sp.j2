* saturation margins and switch resistance at {{ corner.name }}, swing {{ swing }} V, chop {{ chop }}
* written by weyr margins from {{ source }}
.lib {{ models }} {{ section }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} iref_scale={{ corner.iref_scale }} cload={{ corner.cload }}
.include {{ netlist }}
{% include "sg13g2/ota_fixture.j2" %}

vfbp dcp inp 0
vfbn dcn inn 0

.control
* ngspice runs two OpenMP threads unless told, and they stall each other when runs share the cores
set num_threads=1
op
{% include "sg13g2/op_check.j2" %}
if op_ok > 0
{% for device in devices %}
{% for output in outputs %}
  print @n.xdut.{{ device.name }}.n{{ device.model }}[{{ output }}]
{% endfor %}
{% endfor %}
{% for net in nets %}
  print v(xdut.{{ net }})
{% endfor %}
end
.endc

.end
