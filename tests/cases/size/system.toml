[sky130]
saturation_margin_mv = 25
swing_v = 0.2
pchop_ron_max = 400
nchop_ron_max = 250
startup_off_mv = 200

[size]
slew_ns = 2.0
switch_ns = 1.0
settle_error = 1e-3
step_v = 0.4
offset_sigma_mv = 2.4
band_low_hz = 1.0
band_high_hz = 20e3
noise_frequency_hz = 1e6
parasitic_spread_pct = 1.0
trim_bits = 4
gm_id_max = 18.0
cs_step = 0.05
supply_margin_ua = 10.0
ron_fraction = 0.7
layout_ns = 6.0
layout_gain_db = 0.8
# U that the reset may leave after phi1 of a conversion's first cycle from the clipped output, mV
reset_residual_mv = 1.0
# the reset's time constant is sized to this part of what the window allows, because the sizing's model of the
# reset ran 14 to 18% faster than the cycle testbench on SKY130 at ss_hot and the switches release charge as they open
reset_fraction = 0.7

[size.sky130]
snr_target_db = 95.0
ibias_ua = 8.0
cp_extra_ff = 150.0
cout_extra_ff = 50.0
cmfb_units_max = 2
tail_finger_multiple = 4
mim_side_step = 0.05
pair = {model = "pfet_01v8", l = 0.35, w = 10.0, rows = 4, dummies = 1, vds = 0.25, vsb = 0}
tail = {model = "pfet_01v8", l = 1.0, w = 8.0, vds = 0.25}
reference = {model = "pfet_01v8", m = 2}
bias_source = {model = "pfet_01v8", m = 1}
load = {model = "nfet_01v8", l = 3.0, vds = 0.3, gm_ratio = 0.45}
pair_cascode = {model = "pfet_01v8", l = 0.75, w = 10.0, gm_id = 12.0, vds = 0.3, vsb = 0.45}
load_cascode = {model = "nfet_01v8", l = 0.75, w = 10.0, gm_id = 12.0, vds = 0.3, vsb = 0.3}
pair_chopper = {model = "pfet_01v8_lvt", l = 0.35, w = 10.0, m = 4, vsb = 0.5}
load_chopper = {model = "nfet_01v8", l = 0.15, w = 10.0, vsb = 0.3}
branch_sink = {m = 2}
pcas_diode = {model = "pfet_01v8_lvt", w = 1.3, l = 1.3, m = 2, vsb = 0.28}
ncas_diode = {model = "nfet_01v8", w = 0.55, l = 4.0, m = 1}
startup = {model = "nfet_01v8_lvt", w = 5.0, l = 0.5, m = 1}

[size.sky130.switch]
sample = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}}
reference = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 8.0, l = 0.35, m = 1}}
dac_high = {p = {model = "pfet_01v8_lvt", w = 8.0, l = 0.35, m = 1}}
dac_low = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}}
top_cm = {n = {model = "nfet_01v8_lvt", w = 4.0, l = 0.15, m = 1}}
top_sum = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}}
input_chopper = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 1}}
ck_sum = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}}
ck_cm = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 1}}
ck_fb = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}, p = {model = "pfet_01v8_lvt", w = 10.0, l = 0.35, m = 2}}
ck_out = {n = {model = "nfet_01v8_lvt", w = 5.0, l = 0.15, m = 2}, p = {model = "pfet_01v8_lvt", w = 10.0, l = 0.35, m = 2}}
reset_sum = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}}
reset_fb = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}}
reset_cmfb = {n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 2.0, l = 0.35, m = 1}}
cmfb_refresh = {n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 2.0, l = 0.35, m = 1}}
cmfb_share = {n = {model = "nfet_01v8_lvt", w = 2.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 4.0, l = 0.35, m = 1}}
trim = {n = {model = "nfet_01v8_lvt", w = 1.0, l = 0.15, m = 1}, p = {model = "pfet_01v8_lvt", w = 1.0, l = 0.35, m = 1}}

[size.sg13g2.switch]
sample = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 4.0, l = 0.13, m = 1}}
reference = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 6.0, l = 0.13, m = 1}}
dac_high = {n = {model = "sg13_lv_nmos", w = 1.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 6.0, l = 0.13, m = 1}}
dac_low = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}}
top_cm = {n = {model = "sg13_lv_nmos", w = 4.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 4.0, l = 0.13, m = 1}}
top_sum = {n = {model = "sg13_lv_nmos", w = 10.0, l = 0.13, m = 2}, p = {model = "sg13_lv_pmos", w = 10.0, l = 0.13, m = 2}}
input_chopper = {n = {model = "sg13_lv_nmos", w = 10.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 10.0, l = 0.13, m = 1}}
ck_sum = {n = {model = "sg13_lv_nmos", w = 10.0, l = 0.13, m = 2}, p = {model = "sg13_lv_pmos", w = 10.0, l = 0.13, m = 2}}
ck_cm = {n = {model = "sg13_lv_nmos", w = 5.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 5.0, l = 0.13, m = 1}}
ck_fb = {n = {model = "sg13_lv_nmos", w = 10.0, l = 0.13, m = 2}, p = {model = "sg13_lv_pmos", w = 10.0, l = 0.13, m = 2}}
ck_out = {n = {model = "sg13_lv_nmos", w = 10.0, l = 0.13, m = 2}, p = {model = "sg13_lv_pmos", w = 10.0, l = 0.13, m = 2}}
reset_sum = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 2.0, l = 0.13, m = 1}}
reset_fb = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 4.0, l = 0.13, m = 1}}
reset_cmfb = {n = {model = "sg13_lv_nmos", w = 1.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 2.0, l = 0.13, m = 1}}
cmfb_refresh = {n = {model = "sg13_lv_nmos", w = 1.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 2.0, l = 0.13, m = 1}}
cmfb_share = {n = {model = "sg13_lv_nmos", w = 2.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 4.0, l = 0.13, m = 1}}
trim = {n = {model = "sg13_lv_nmos", w = 1.0, l = 0.13, m = 1}, p = {model = "sg13_lv_pmos", w = 1.0, l = 0.13, m = 1}}
