# test case for tests/test_point.py: the file is cut inside a table header
# SKY130 design point of the OTA, from the hand calculation in doc/hand_sizing.md.
# weyr size will write this file once the sizing tool exists.
kit = "sky130"

[bias]
ibias_ua = 8.0
vcmi = 0.42
vcmo = 0.72

# w and l in um per finger, m fingers in parallel
[ota.pair]
model = "pfet_01v8"
[ota.pair
w = 1
