# Provisional SG13G2 design point, written by hand for the tests only; weyr size will write the real one to design/sg13g2/point.toml.
# From the gm/ID tables (weyr tables sg13g2) and ngspice on the schematic: pair gm 1.59 mS at tt and 1.26 mS at ss_hot,
# tail 191 uA at tt, supply 210 uA at tt and 231 uA at ff_cold, noise 8.3 nV/rtHz at tt and 10.0 at ss_hot,
# offset sigma 1.4 mV over 40 samples of mos_tt_mismatch.
# Those figures were taken while vbcm came from a diode of two load fingers. With vbcm from a replica of the load's
# finger, and the ncas diode narrowed from 1.55 to 1.1 um to put the pair's drain back, every device keeps
# vds - vdsat >= 18.1 mV at every corner in both chopper states with the outputs at vcmo +-0.1 V (xnc1 at ss_hot),
# below the 25 mV floor: at ss_hot (1.08 V, 85 C) PSP's vdsat does not fall below about 121 mV even in weak
# inversion, so five stacked devices and two switch drops leave little for the two outputs' swing.
# No [layout.pair]: SG13G2 has no drawn layout yet, so the pair is one ABBA row with two dummies at each end (four).
kit = "sg13g2"

[bias]
ibias_ua = 8.0
vcmi = 0.532
vcmo = 0.626

# w and l in um per finger, m fingers in parallel
[ota.pair]
model = "sg13_lv_nmos"
w = 5.5
l = 0.5
m = 8

[ota.tail]
model = "sg13_lv_nmos"
w = 8.0
l = 1.0
m = 51

[ota.reference]
model = "sg13_lv_nmos"
w = 8.0
l = 1.0
m = 2

[ota.bias_source]
model = "sg13_lv_nmos"
w = 8.0
l = 1.0
m = 1

# the replica at the load's current density, 14.4 um for one tail finger's 4 uA against 360 um for 100 uA;
# the sink of the ncas diode's branch alike
[ota.cm_replica]
model = "sg13_lv_pmos"
w = 14.4
l = 1.0
m = 1

[ota.branch_sink]
model = "sg13_lv_pmos"
w = 14.4
l = 1.0
m = 1

[ota.cm_source]
model = "sg13_lv_nmos"
w = 8.0
l = 1.0
m = 1

[ota.cm_level]
model = "sg13_lv_nmos"
w = 1.55
l = 4.0
m = 1

[ota.cm_cascode]
model = "sg13_lv_pmos"
w = 10.0
l = 0.25
m = 1

# sets the pair's drain-source voltage: vgs of this diode less vgs of the NMOS cascode
[ota.ncas_diode]
model = "sg13_lv_nmos"
w = 1.1
l = 4.0
m = 1

# sets the loads' drain-source voltage: vsg of this diode less vsg of the PMOS cascode
[ota.pcas_diode]
model = "sg13_lv_pmos"
w = 3.7
l = 2.0
m = 1

[ota.pcas]
model = "sg13_lv_pmos"
w = 10.0
l = 0.25
m = 24

[ota.ncas]
model = "sg13_lv_nmos"
w = 10.0
l = 0.25
m = 8

[ota.load]
model = "sg13_lv_pmos"
w = 10.0
l = 1.0
m = 36

[ota.pchop]
model = "sg13_lv_pmos"
w = 10.0
l = 0.13
m = 4

[ota.nchop]
model = "sg13_lv_nmos"
w = 10.0
l = 0.13
m = 4
