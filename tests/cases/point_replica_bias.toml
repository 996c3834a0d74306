# test case for tests/test_layout.py: a SKY130 point with the CMFB reference from a replica of the load's finger,
# and loads of an odd count of narrow fingers
kit = "sky130"

[bias]
ibias_ua = 8.0
vcmi = 0.54
vcmo = 0.77
vrefp = 1.35
vrefn = 0.45
# differential peak of the input, and how far its common mode may leave (vrefp + vrefn)/2, negative where
# the stack has no room; input_cm_toward is the shift that meets the least room
full_scale = 0.7875
input_cm_tolerance = 0.0241
input_cm_toward = "up"

# w and l in um per finger, m fingers in parallel
[ota.pair]
model = "pfet_01v8"
w = 10.0
l = 0.35
m = 16

[ota.tail]
model = "pfet_01v8"
w = 8.0
l = 1.0
m = 52

[ota.reference]
model = "pfet_01v8"
w = 8.0
l = 1.0
m = 2

[ota.bias_source]
model = "pfet_01v8"
w = 8.0
l = 1.0
m = 1


[ota.ncas_diode]
model = "nfet_01v8"
w = 0.55
l = 4.0
m = 1

[ota.pcas_diode]
model = "pfet_01v8_lvt"
w = 1.3
l = 1.3
m = 2

[ota.branch_sink]
model = "nfet_01v8"
w = 1.26
l = 3.0
m = 2

[ota.cm_source]
model = "pfet_01v8"
w = 8.0
l = 1.0
m = 1

[ota.cm_level]
model = "pfet_01v8_lvt"
w = 1.3
l = 1.3
m = 1

[ota.cm_cascode]
model = "nfet_01v8"
w = 10.0
l = 0.75
m = 1

[ota.cm_replica]
model = "nfet_01v8"
w = 1.26
l = 3.0
m = 1

[ota.startup]
model = "nfet_01v8_lvt"
w = 5.0
l = 0.5
m = 1

[ota.pcas]
model = "pfet_01v8_lvt"
w = 10.0
l = 1.5
m = 32

[ota.ncas]
model = "nfet_01v8"
w = 10.0
l = 0.75
m = 3

[ota.load]
model = "nfet_01v8"
w = 1.26
l = 3.0
m = 25

[ota.pchop]
model = "pfet_01v8_lvt"
w = 10.0
l = 0.35
m = 4

[ota.nchop]
model = "nfet_01v8"
w = 10.0
l = 0.15
m = 1

[layout.pair]
rows = 4
dummies = 1

# MIM units of one size: Cs, Cia and Ck per side, and the CMFB's Cc and Cr. cp_ff is counted on the
# summing node and cp_ota_ff (the pair's gates) beyond the input chopper, as the sizing takes them
[network]
cs_units = 16
cia_units = 8
ck_units = 8
cc_units = 1
cr_units = 1
unit_ff = 58.32
unit_side_um = 5.4
cp_ff = 150.0
cp_ota_ff = 277.2
# trim of Cia: a binary array of the smallest MIM square behind a bridge of whole elements
trim_bits = 4
trim_bridge = 2
trim_side_um = 2.0
trim_element_ff = 9.52

# switches of the network: an NMOS n, a PMOS p, or both as a transmission gate
[switch.sample]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}

[switch.reference]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 8.0, l = 0.35, m = 1}

[switch.dac_high]
p = {model = "pfet_01v8_lvt", w = 8.0, l = 0.35, m = 1}

[switch.dac_low]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}

[switch.top_cm]
n = {model = "nfet_01v8_lvt", w = 4.0, l = 0.15, m = 1}

[switch.top_sum]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}

[switch.input_chopper]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 1}

[switch.ck_sum]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}

[switch.ck_cm]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 1}

[switch.ck_fb]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}
p = {model = "pfet_01v8_lvt", w = 10.0, l = 0.35, m = 2}

[switch.ck_out]
n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}
p = {model = "pfet_01v8_lvt", w = 10.0, l = 0.35, m = 2}

[switch.reset_sum]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}

[switch.reset_fb]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}

[switch.reset_cmfb]
n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 2.0, l = 0.35, m = 1}

[switch.cmfb_refresh]
n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 2.0, l = 0.35, m = 1}

[switch.cmfb_share]
n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}

[switch.trim]
n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}
p = {model = "pfet_01v8_lvt", w = 1.0, l = 0.35, m = 1}
