* loop gain of the integrator in phi2, linear and exponential configurations, by Tian's double injection at fb
* written by weyr netlist from {{ source }}
{% set target_guess = true %}
{% include "integrator/fixture.j2" %}
.param expcfg=0 target=0

vinp inp vss {vcmin}
vinn inn vss {vcmin}

* phases held in phi2, chopper straight, DAC at its middle code
{% for name, level in held %}
v{{ name }} {{ name }} vss {{ level }}
{% endfor %}
{% include "integrator/trim.j2" %}

* DC servos through 1e12 H, a short at DC and about 6e13 ohm at 10 Hz: the summing nodes set the
* differential output to its target, and cmfbc sets the output common mode to vcmo
esp servop vss value={vcmi + 10*(v(outp) - v(outn) - target)/2}
lsp servop xdut.sump 1e12
esn servon vss value={vcmi - 10*(v(outp) - v(outn) - target)/2}
lsn servon xdut.sumn 1e12
* the trim's bridge nodes and the middle of Ck's series switches to vcmi have no DC path in phi2
* either, and PSP gives their junctions none, so they are held the same way
{% for node, level in floating %}
vf{{ node }} f{{ node }} vss {{ '{' }}{{ level }}{{ '}' }}
lf{{ node }} f{{ node }} xdut.{{ node }} 1e12
{% endfor %}
ecm servoc vss value={min(max(v(xdut.vbcm) + 100*((v(outp) + v(outn))/2 - vcmo), 0), vdd)}
lcm servoc xdut.cmfbc 1e12

* Tian probe: voltage in series from the OTA outputs to fb, current into fb; with a and b the
* voltage at fb and the current from fb into the probe, each half of the differential or common mode,
* of the voltage run (c, d) and of the current run, the loop gain is
* (2(c b - d a) - c + b)/(2(d a - c b) + c - b + 1)
vtp outp fbp dc 0 ac 0
vtn outn fbn dc 0 ac 0
itp vss fbp dc 0 ac 0
itn vss fbn dc 0 ac 0

.control
set num_threads=1
{% for name, value in configurations %}
* {{ name }}
alterparam expcfg={{ value }}
alterparam target=0
reset
op
{% with target = 0 %}{% include "integrator/loop_op_check.j2" %}{% endwith %}
if op_ok > 0
  * offset of the servo's cmfbc from the bias that the OTA makes for it
  let cmfb_gap_mv = (v(xdut.cmfbc) - v(xdut.vbcm))*1000
  echo "cmfb_gap_mv = $&cmfb_gap_mv"
{% for mode, sign in (("dm", -1), ("cm", 1)) %}
  alter vtp acmag=1
  alter vtn acmag={{ sign }}
  alter itp acmag=0
  alter itn acmag=0
  ac dec {{ points }} 1 10g
  let a = (v(fbp) {{ '-' if sign < 0 else '+' }} v(fbn))/2
  let b = -(i(vtp) {{ '-' if sign < 0 else '+' }} i(vtn))/2
  set voltage_run = $curplot
{% if mode == "dm" %}
  let gain = v(outp,outn)/v(xdut.sump,xdut.sumn)
  meas ac dc_gain_db find vdb(gain) at=10
  * the network's transfer from fb to the summing nodes, which nothing else drives
  let h = v(xdut.sump,xdut.sumn)/v(fbp,fbn)
{% endif %}
  alter vtp acmag=0
  alter vtn acmag=0
  alter itp acmag=1
  alter itn acmag={{ sign }}
  ac dec {{ points }} 1 10g
  let a = (v(fbp) {{ '-' if sign < 0 else '+' }} v(fbn))/2
  let b = -(i(vtp) {{ '-' if sign < 0 else '+' }} i(vtn))/2
  let c = {$voltage_run}.a
  let d = {$voltage_run}.b
  let loop = (2*(c*b - d*a) - c + b)/(2*(d*a - c*b) + c - b + 1)
  let loop_db = db(loop)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
{% if mode == "dm" %}
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac loop_re find loop_real at=ugf_hz
  meas ac loop_im find loop_imag at=ugf_hz
{% include "integrator/phase_margin.j2" %}
  let phase_margin_deg = margin
  echo "phase_margin_deg = $&phase_margin_deg"
  * the OTA's gain from its gates to its outputs with the network as its load, the loop gain over the
  * network's transfer; the probe's own voltage at fb adds to the outputs' in the voltage run, so that
  * run's ratio of outputs to summing nodes leaves Cia's current out of the load above a few MHz
  let ota = loop/{$voltage_run}.h
  meas ac ota_gbw find vm(ota) at=10e6
  let gbw_hz = ota_gbw*10e6
  echo "gbw_hz = $&gbw_hz"
{% if name == "exponential" %}
  * the exponential configuration's gain and GBW under their own names, for weyr predict
  let exp_dc_gain_db = {$voltage_run}.dc_gain_db
  let exp_gbw_hz = gbw_hz
  echo "exp_dc_gain_db = $&exp_dc_gain_db"
  echo "exp_gbw_hz = $&exp_gbw_hz"
{% endif %}
{% else %}
  meas ac cm_ugf_hz when loop_db=0 fall=1
  meas ac loop_re find loop_real at=cm_ugf_hz
  meas ac loop_im find loop_imag at=cm_ugf_hz
{% include "integrator/phase_margin.j2" %}
  let cm_phase_margin_deg = margin
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
{% endif %}
{% endfor %}
end
{% endfor %}
{% for target in swing %}
* linear, differential output held at {{ target }} V
alterparam expcfg=0
alterparam target={{ target }}
reset
op
{% include "integrator/loop_op_check.j2" %}
if op_ok > 0
  alter vtp acmag=1
  alter vtn acmag=-1
  alter itp acmag=0
  alter itn acmag=0
  ac dec {{ points }} 1 100
  let gain = v(outp,outn)/v(xdut.sump,xdut.sumn)
  meas ac swing_gain_db find vdb(gain) at=10
end
{% endfor %}
.endc

.end
