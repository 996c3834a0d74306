* OTA open-loop gain and gain-bandwidth product in the exponential phase's network, choppers held
* written by weyr netlist from {{ source }}
{% include "sg13g2/ota_fixture.j2" %}
.param cs={{ network.cs }} cia={{ network.cia }} ck={{ network.ck }}

vfbp dcp inp 0
vfbn dcn inn 0

* integrating network per side, ideal capacitors
vacg acg vss {vcmo}
vsrc src vss {vcmi}
vin vind vss dc 0 ac 1
esp srcp src vind vss 0.5
esn srcn src vind vss -0.5
ciap inp {{ 'outn' if chop else 'outp' }} {cia}
cian inn {{ 'outp' if chop else 'outn' }} {cia}
ckp inp acg {ck}
ckn inn acg {ck}
csp inp srcp {cs}
csn inn srcn {cs}

.control
set num_threads=1
op
{% include "sg13g2/op_check.j2" %}
if op_ok > 0
  ac dec 100 1 10g
  let gain = v(outp,outn)/v(inp,inn)
  meas ac dc_gain_db find vdb(gain) at=10
  * gain-bandwidth product read on the single-pole slope, because Cia's feedforward lifts the unity crossing
  meas ac gain_10meg find vm(gain) at=10e6
  let gbw_hz = gain_10meg*10e6
  echo "gbw_hz = $&gbw_hz"
end
.endc

.end
