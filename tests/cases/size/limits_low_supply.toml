# first integrator of the linear-exponential incremental ADC, SKY130
kind = "analog"
kit = "sky130"

# iref_scale is the spread of the reference current that feeds the bias input
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {iref_scale = 1.0, cload = 5e-13}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {iref_scale = 0.9, cload = 5e-13}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {iref_scale = 1.1, cload = 5e-13}

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
params = {iref_scale = 1.0, cload = 5e-13}

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
params = {iref_scale = 1.0, cload = 5e-13}

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60
unit = "dB"
cell = "integrator"
about = "differential open-loop gain by a loop probe in the integrating phase"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
cell = "integrator"
about = "differential loop in the integrating phase, linear and exponential configurations"

[[spec]]
name = "cm_phase_margin"
figure = "loop.cm_phase_margin_deg"
min = 45
unit = "deg"
cell = "integrator"
about = "common-mode feedback loop in the integrating phase"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 40
unit = "ns"
cell = "integrator"
about = "time to stay within 0.1% of a 0.4 V differential output step, from the integrating phase edge"

[[spec]]
name = "input_noise"
figure = "noise.noise_nv"
max = 15
unit = "nV/rtHz"
cell = "ota"
about = "OTA input-referred noise density at 1 MHz"

[[spec]]
name = "supply_current"
figure = "supply.supply_ua"
max = 45
unit = "uA"
cell = "integrator"
about = "mean current from VDD over clock periods, bias branches included"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -9
max = 9
unit = "mV"
cell = "ota"
samples = 40
statistic = "3sigma"
about = "OTA input-referred offset with the chopper held, mismatch at the typical corner"

[[spec]]
name = "swing_gain"
figure = "loop.swing_gain_db"
min = 54
unit = "dB"
cell = "integrator"
stretch = true
about = "open-loop gain with the output held at +-0.3 V differential"

[[spec]]
name = "area"
figure = "integrator.area_um2"
max = 30000
unit = "um2"
stretch = true

[[spec]]
name = "boosted_gain"
figure = "loop_boosted.dc_gain_db"
min = 80
unit = "dB"
stretch = true
about = "gain-boosted variant of the OTA in the same integrator"
