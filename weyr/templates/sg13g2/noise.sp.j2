* OTA input-referred noise at 1 MHz, choppers held
* written by weyr netlist from {{ source }}
{% include "sg13g2/ota_fixture.j2" %}

* the feedback ends on 1 F to ground, so the loop is open above a few uHz
cdcp dcp vss 1
cdcn dcn vss 1
vin vind vss dc 0 ac 1
einp inp dcp vind vss 0.5
einn inn dcn vind vss -0.5

.control
op
{% include "sg13g2/op_check.j2" %}
if op_ok > 0
  noise v(outp,outn) vin lin 1 1e6 1e6
  let noise_nv = inoise_spectrum*1e9
  echo "noise_nv = $&noise_nv"
end
.endc

.end
