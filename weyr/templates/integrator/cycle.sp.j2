* the integrator clocked from reset over a fixed sequence, read at the end of every phase
* written by weyr netlist from {{ source }}
{% include "integrator/fixture.j2" %}
.param input_centre={vcmin}
.param configuration=0 cmshift=0 vos=0

vjp outp fbp 0
vjn outn fbn 0

* a cycle reset in its phi1, then {{ cycles }} cycles of the sequence, with rst, chop and the DAC bits per configuration
{{ sources }}
{% include "integrator/trim.j2" %}

.control
set num_threads=1
{% for configuration in configurations %}
* {{ configuration.name }}
alterparam configuration={{ loop.index0 }}
alterparam cmshift={{ configuration.shift }}
alterparam vos={{ configuration.offset }}
reset
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ max_step_ps }}p
let vd = v(outp) - v(outn)
let sumcm = (v(xdut.sump) + v(xdut.sumn))/2 - v(vcmi)
{% for first, second in reads %}
meas tran u{{ loop.index0 }} find vd at={{ second }}n
meas tran a{{ loop.index0 }} find sumcm at={{ first }}n
meas tran b{{ loop.index0 }} find sumcm at={{ second }}n
echo "cycle {{ configuration.name }} {{ loop.index0 }} u = $&u{{ loop.index0 }} cm1 = $&a{{ loop.index0 }} cm2 = $&b{{ loop.index0 }}"
{% endfor %}
{% endfor %}
* {{ overload.name }}, which stops once its reset has let go
alterparam configuration={{ configurations | length }}
alterparam cmshift={{ overload.shift }}
alterparam vos={{ overload.offset }}
reset
tran {{ step_ps }}p {{ overload_stop_ns }}n 0 {{ max_step_ps }}p
let vd = v(outp) - v(outn)
meas tran clip find vd at={{ clip_ns }}n
meas tran after find vd at={{ after_ns }}n
echo "reset {{ overload.name }} clip = $&clip u = $&after"
.endc

.end
