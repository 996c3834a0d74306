# test case for tests/test_point.py: the pair names a model the OTA does not use
# SKY130 design point of the OTA, from the hand calculation in doc/hand_sizing.md.
# weyr size will write this file once the sizing tool exists.
kit = "sky130"

[bias]
ibias_ua = 8.0
vcmi = 0.42
vcmo = 0.72

# w and l in um per finger, m fingers in parallel
[ota.pair]
model = "pfet_g5v0d10v5"
w = 12.5
l = 0.5
m = 8

[ota.tail]
model = "pfet_01v8"
w = 8.0
l = 1.0
m = 48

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

[ota.cm_replica]
model = "nfet_01v8"
w = 1.33
l = 3.0
m = 1

[ota.startup]
model = "nfet_01v8_lvt"
w = 5.0
l = 0.5
m = 1

[ota.branch_sink]
model = "nfet_01v8"
w = 1.33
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
l = 0.5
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
m = 1

[ota.pcas]
model = "pfet_01v8_lvt"
w = 10.0
l = 0.5
m = 8

[ota.ncas]
model = "nfet_01v8"
w = 10.0
l = 0.5
m = 2

[ota.load]
model = "nfet_01v8"
w = 8.0
l = 3.0
m = 4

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
rows = 2
dummies = 1
