* settling of a 0.4 V differential output step from reset, linear and exponential configurations
* written by weyr netlist from {{ source }}
{% include "integrator/fixture.j2" %}
.param expcfg=0
.param xin={{ '{' }}{{ step_linear }}*(1 - expcfg) + {{ step_exponential }}*expcfg{{ '}' }}

vinp inp vss {vcmin + xin/2}
vinn inn vss {vcmin - xin/2}
vjp outp fbp 0
vjn outn fbn 0

* one cycle, reset through its phi1, then the step integrated in its phi2, held for {{ hold_ns }} ns
{{ sources }}
{% include "integrator/trim.j2" %}

.control
set num_threads=1
{% for name, value in configurations %}
alterparam expcfg={{ value }}
reset
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ max_step_ps }}p
let vd = v(outp) - v(outn)
meas tran reset_u find vd at={{ before_ns }}n
let reset_u_mv = reset_u*1000
echo "reset_u_mv = $&reset_u_mv"
{% include "integrator/settle_measure.j2" %}
{% endfor %}
.endc

.end
