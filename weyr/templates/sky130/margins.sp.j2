* saturation margins and switch resistance at {{ corner.name }}, swing {{ swing }} V, chop {{ chop }}
* written by weyr margins from {{ source }}
.lib {{ models }} {{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} iref_scale={{ corner.iref_scale }} cload={{ corner.cload }}
.include {{ netlist }}
{% with swing=0 %}
{% include "sky130/ota_fixture.j2" %}
{% endwith %}

* the swing as a shift of both inputs, the n side's tied against the p side's so that one sweep moves both
vswp dcp inp 0
eswn dcn inn dcp inp -1

* without it the op fails to converge at some crossings, and ngspice's transient op then leaves the fixture's
* inductors open and the pair off
.nodeset v(inp)={vcmi} v(inn)={vcmi} v(outp)={vcmo} v(outn)={vcmo}

.control
* ngspice runs two OpenMP threads unless told, and they stall each other when runs share the cores
set num_threads=1
{% if swing %}
* the outputs are swept from vcmo to the swing, because the op with them swung does not always converge
dc vswp 0 {{ '%g' % -swing }} {{ '%g' % (-swing / 4) }}
let last = length(v(inp)) - 1
{% else %}
op
{% endif %}
{% set at = '[last]' if swing else '' %}
let cm_in = (v(inp){{ at }} + v(inn){{ at }})/2
let cm_out = (v(outp){{ at }} + v(outn){{ at }})/2
let diff_out = v(outp){{ at }} - v(outn){{ at }}
let op_ok = 1
if abs(cm_in - {{ bias.vcmi }}) > {{ tolerance }}
  echo "op check: input common mode $&cm_in V is not at vcmi"
  let op_ok = 0
end
if abs(cm_out - {{ bias.vcmo }}) > {{ tolerance }}
  echo "op check: output common mode $&cm_out V is not at vcmo"
  let op_ok = 0
end
if abs(diff_out - {{ '%g' % (2 * swing if chop else -2 * swing) }}) > {{ tolerance }}
  echo "op check: differential output $&diff_out V is not at the swing"
  let op_ok = 0
end
if op_ok > 0
{% for device in devices %}
{% for quantity in ("vds", "vdsat", "vgs", "vth", "id") %}
  print @m.xdut.{{ device.name }}.m{{ device.model }}[{{ quantity }}]
{% endfor %}
{% endfor %}
{% for net in nets %}
  let node = v(xdut.{{ net }}){{ at }}
  echo "v(xdut.{{ net }}) = $&node"
{% endfor %}
end
.endc

.end
