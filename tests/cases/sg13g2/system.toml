# test case for tests/test_sg13g2_ota.py: design/system.toml's [sg13g2] limits with the swing at 0.1 V,
# which tests/cases/sg13g2/point.toml holds at every corner; it cannot hold the 0.2 V of the design limits
[sg13g2]
saturation_margin_mv = 25
swing_v = 0.1
pchop_ron_max = 150
nchop_ron_max = 150
