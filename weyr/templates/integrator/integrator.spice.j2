* first integrator of the linear-exponential incremental ADC, {{ kit_title }}
* written by weyr netlist from {{ source }}

.subckt integrator {{ ports | join(' ') }}

xota ainp ainn outp outn cmfbc chop chopb vbcm ibias vdd vss ota

{% for side in ("p", "n") %}
{% set sum = "sum" ~ side %}
{% set fb = "fb" ~ side %}
* side {{ side }}: Cs as {{ network.cs_units }} DAC units, bottom plates sampled late
{% for unit in range(network.cs_units) %}
xcs{{ side }}{{ unit }} top{{ side }} bot{{ side }}{{ unit }} {{ unit_cap | mim }}
{{ switch("ss" ~ side ~ unit, "sample", "bot" ~ side ~ unit, "in" ~ side, "phi1d", "phi1db") }}
{{ switch("sr" ~ side ~ unit, "reference", "bot" ~ side ~ unit, "ref" ~ side ~ unit, "phi2d", "phi2db") }}
{% if side == "p" %}
{{ switch("sh" ~ side ~ unit, "dac_high", "ref" ~ side ~ unit, "vrefp", "dac" ~ unit, "dacb" ~ unit) }}
{{ switch("sl" ~ side ~ unit, "dac_low", "ref" ~ side ~ unit, "vrefn", "dacb" ~ unit, "dac" ~ unit) }}
{% else %}
{{ switch("sh" ~ side ~ unit, "dac_high", "ref" ~ side ~ unit, "vrefp", "dacb" ~ unit, "dac" ~ unit) }}
{{ switch("sl" ~ side ~ unit, "dac_low", "ref" ~ side ~ unit, "vrefn", "dac" ~ unit, "dacb" ~ unit) }}
{% endif %}
{% endfor %}
{{ switch("tc" ~ side, "top_cm", "top" ~ side, "vcmi", "phi1", "phi1b") }}
{{ switch("ts" ~ side, "top_sum", "top" ~ side, sum, "phi2", "phi2b") }}

* side {{ side }}: Cia with its trim section, whose bridge node is set in reset
xcia{{ side }} {{ sum }} {{ fb }} {{ unit_cap | mim(network.cia_units) }}
xtb{{ side }} {{ sum }} tb{{ side }} {{ trim_cap | mim(network.trim_bridge) }}
{% for bit in range(network.trim_bits) %}
xta{{ side }}{{ bit }} tb{{ side }} ta{{ side }}{{ bit }} {{ trim_cap | mim(2 ** bit) }}
{{ switch("tf" ~ side ~ bit, "trim", "ta" ~ side ~ bit, fb, "trim" ~ bit, "trimb" ~ bit) }}
{{ switch("to" ~ side ~ bit, "trim", "ta" ~ side ~ bit, "vcmo", "trimb" ~ bit, "trim" ~ bit) }}
{% endfor %}
{{ switch("zt" ~ side, "reset_fb", "tb" ~ side, "vcmo", "rst", "rstb") }}

* side {{ side }}: Ck, in Ci in linear cycles; in exponential cycles it samples U in phi1 and
* gives its charge to Cia in phi2, with a copy of the trim section held at its middle code.
* Its fb side lets go on phi1d, after the summing side, so that the fb-side gate's charge stays off Ck
xck{{ side }} ks{{ side }} kf{{ side }} {{ unit_cap | mim(network.ck_units) }}
xkb{{ side }} ks{{ side }} kb{{ side }} {{ trim_cap | mim(network.trim_bridge) }}
{% for bit in range(network.trim_bits) %}
xka{{ side }}{{ bit }} kb{{ side }} {{ ("kf" ~ side) if bit == network.trim_bits - 1 else "vcmo" }} {{ trim_cap | mim(2 ** bit) }}
{% endfor %}
{{ switch("zk" ~ side, "reset_fb", "kb" ~ side, "vcmo", "rst", "rstb") }}
{{ switch("kss" ~ side, "ck_sum", "ks" ~ side, sum, "expb", "exp") }}
{{ switch("ksp" ~ side, "ck_sum", "ks" ~ side, sum, "phi2", "phi2b") }}
{{ switch("kce" ~ side, "ck_cm", "ks" ~ side, "kc" ~ side, "exp", "expb") }}
{{ switch("kcp" ~ side, "ck_cm", "kc" ~ side, "vcmi", "phi1", "phi1b") }}
{{ switch("kfs" ~ side, "ck_fb", "kf" ~ side, fb, "expb", "exp") }}
{{ switch("kfp" ~ side, "ck_fb", "kf" ~ side, fb, "phi1d", "phi1db") }}
{{ switch("koe" ~ side, "ck_out", "kf" ~ side, "ko" ~ side, "exp", "expb") }}
{{ switch("kop" ~ side, "ck_out", "ko" ~ side, "vcmo", "phi2", "phi2b") }}

* side {{ side }}: CMFB, Cc senses fb, Cr is refreshed in phi1 and shared in phi2
xcc{{ side }} cmfbc {{ fb }} {{ unit_cap | mim(network.cc_units) }}
xcr{{ side }} crt{{ side }} crb{{ side }} {{ unit_cap | mim(network.cr_units) }}
{{ switch("rt" ~ side, "cmfb_refresh", "crt" ~ side, "vbcm", "phi1", "phi1b") }}
{{ switch("rb" ~ side, "cmfb_refresh", "crb" ~ side, "vcmo", "phi1", "phi1b") }}
{{ switch("st" ~ side, "cmfb_share", "crt" ~ side, "cmfbc", "phi2", "phi2b") }}
{{ switch("sb" ~ side, "cmfb_share", "crb" ~ side, fb, "phi2", "phi2b") }}

* side {{ side }}: reset
{{ switch("zs" ~ side, "reset_sum", sum, "vcmi", "rst", "rstb") }}
{{ switch("zf" ~ side, "reset_fb", fb, "vcmo", "rst", "rstb") }}

{% endfor %}
* input chopper: straight when chop is high, where sump drives the OTA's inverting input for outp
{{ switch("icpa", "input_chopper", "sump", "ainn", "chop", "chopb") }}
{{ switch("icna", "input_chopper", "sumn", "ainp", "chop", "chopb") }}
{{ switch("icpb", "input_chopper", "sump", "ainp", "chopb", "chop") }}
{{ switch("icnb", "input_chopper", "sumn", "ainn", "chopb", "chop") }}

* reset of the load gates, on the OTA's side of cmfbc
{{ switch("zc", "reset_cmfb", "cmfbc", "vbcm", "rst", "rstb") }}

.ends
