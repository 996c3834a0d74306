* OTA input-referred offset, choppers held, unity feedback
* written by weyr netlist from {{ source }}
{% include "sg13g2/ota_fixture.j2" %}

vfbp dcp inp 0
vfbn dcn inn 0

.control
op
{% include "sg13g2/op_check.j2" %}
if op_ok > 0
  let offset_mv = (v(outp) - v(outn))*1000
  echo "offset_mv = $&offset_mv"
end
.endc

.end
