* mean supply current of the integrator with its clocks running from reset
* written by weyr netlist from {{ source }}
{% include "integrator/fixture.j2" %}

vinp inp vss {vcmin}
vinn inn vss {vcmin}
vjp outp fbp 0
vjn outn fbn 0

* a cycle reset through its phi1, then DAC codes around the middle through DWA with the chopper toggling
{{ sources }}
{% include "integrator/trim.j2" %}

.control
set num_threads=1
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ max_step_ps }}p
meas tran supply_mean avg i(vdd) from={{ from_ns }}n to={{ to_ns }}n
let supply_ua = -supply_mean*1e6
echo "supply_ua = $&supply_ua"
.endc

.end
