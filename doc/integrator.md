# Integrator

The integrator is the first switched-capacitor stage of the linear-exponential incremental converter. It contains the telescopic OTA (`ota`), the sampling and DAC capacitor Cs as 16 units per side, the integrating capacitor split into Cia and Ck, the bipolar trim section of Cia, the switched-capacitor CMFB, the input chopper and the reset switches. `weyr netlist KIT` writes it to build/KIT/netlist/integrator.spice from the capacitor units and switches of design/KIT/point.toml, for SKY130 and SG13G2. Every switch is a kit MOS device and every capacitor a MIM unit of the kit (sky130_fd_pr__cap_mim_m3_1, cap_cmim), with the top plates on the summing side.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, sampled on Cs, centred on (vrefp + vrefn)/2 |
| outp, outn | out | OTA outputs |
| fbp, fbn | in | feedback side of Cia, Ck and the CMFB, strapped to outp and outn by the level above |
| vcmi, vcmo | in | summing-node and output common-mode references |
| vrefp, vrefn | in | DAC references |
| ibias | in | reference current (into the PMOS mirror on SKY130, into the NMOS diode on SG13G2) |
| phi1, phi1b, phi1d, phi1db, phi2, phi2b, phi2d, phi2db | in | non-overlapping phases and the delayed phases for bottom-plate sampling |
| chop, chopb | in | chopper state of the input chopper and the OTA's two choppers |
| dac15 ... dac0, dacb15 ... dacb0 | in | DWA element selection; element i takes vrefp on the p side and vrefn on the n side when dac(i) is high |
| exp, expb | in | exponential phase |
| rst, rstb | in | conversion reset |
| trim3 ... trim0, trimb3 ... trimb0 | in | trim code of Cia |
| vdd, vss | supply | supply and ground |

The buses are written as plain names (dac15 for dac[15]), high bit first, because ngspice reads brackets in a vector name as an index. The nets sump, sumn (summing nodes), cmfbc (load gates and CMFB capacitors), tbp, tbn, kbp, kbn (bridge nodes of the trim and its copy) and kcp, kcn (between Ck's two switches to vcmi) are named, so that the loop testbench can reach them as xdut.NET.

## Network

| Element per side | SKY130 | SG13G2 |
|---|---|---|
| MIM unit | 5.4 x 5.4 um, 58.3 fF | 8.05 x 8.05 um, 97.2 fF |
| Cs | 16 units, one per DAC element | 16 units |
| Cia, Ck | 8 units each | 8 units each |
| trim of Cia | bridge of 2 elements of 2 x 2 um, array of 1, 2, 4 and 8 elements | bridge of 21 elements of 1.14 x 1.14 um, array of 1, 2, 4 and 8 elements |
| copy of the trim in Ck | held at code 8 (the top bit) | held at code 8 |
| Cc, Cr of the CMFB | 2 units each | 2 units each |

In phi1 the bottom plates of Cs follow the inputs through the sample switches, which open on phi1d, and the top plates sit at vcmi. In phi2 the top plates join the summing node, and each bottom plate goes through the reference switch (phi2d) to vrefp or vrefn as its DAC bit selects. Ck's summing side joins the summing node on expb or phi2 and goes to vcmi through two switches in series on exp and phi1. Its fb side joins fb on expb or phi1 and goes to vcmo through two switches in series on exp and phi2. In a linear cycle Ck is therefore part of Ci, and in an exponential cycle it samples U in phi1 and empties onto Cia in phi2. exp must change only in phi1, like chop and the DAC bits. Cr is charged to vcmo and vbcm in phi1 and placed across Cc in phi2. rst ties the summing nodes to vcmi, fb and the trim's bridge nodes to vcmo, and cmfbc to vbcm, and exp must be low during reset.

| Switch | Joins | SKY130 | SG13G2 |
|---|---|---|---|
| sample | Cs bottom plate and input, phi1d | transmission gate, lvt | transmission gate |
| reference | Cs bottom plate and its DAC node, phi2d | transmission gate, lvt | transmission gate |
| dac_high, dac_low | DAC node and vrefp, vrefn | pfet_01v8_lvt, nfet_01v8_lvt | transmission gate, NMOS |
| top_cm, top_sum | Cs top plates and vcmi (phi1), summing node (phi2) | nfet_01v8_lvt | transmission gates |
| input_chopper | summing nodes and OTA inputs | nfet_01v8_lvt | transmission gates |
| ck_sum, ck_cm | Ck summing side and summing node, vcmi | nfet_01v8_lvt | transmission gates |
| ck_fb, ck_out | Ck fb side and fb, vcmo | transmission gates, lvt | transmission gates |
| reset_sum, reset_fb, reset_cmfb | summing node, fb and bridges, cmfbc | NMOS, transmission gates | transmission gates |
| cmfb_refresh, cmfb_share | Cr and vcmo, vbcm (phi1), fb, cmfbc (phi2) | transmission gates, lvt | transmission gates |
| trim | trim element and fb or vcmo | transmission gates, lvt | transmission gates |

The widths are in design/KIT/point.toml, chosen in design/system.toml. Their on-resistance at every corner is not reported yet (signoff/pending). The input chopper is straight when chop is high, where sump drives the OTA input that is inverting for outp.

## Timing

| Event in a cycle of 97.66 ns | Time from the start of the cycle |
|---|---|
| phi1 rises | 0 |
| exp, chop, rst and the DAC bits change | 2 ns |
| phi1 falls | 46.8 ns |
| phi1d falls | 47.3 ns |
| phi2 and phi2d rise | 48.3 ns |
| phi2 falls | 95.1 ns |
| phi2d falls | 95.6 ns |

Every edge takes 0.1 ns. The testbenches build these waveforms from a list of cycles (weyr/clock.py). The settling time is counted from the rising edge of phi2.

## Testbenches

| Testbench | What it runs | Figures |
|---|---|---|
| loop | op and ac in phi2, linear and exponential, DAC at its middle code; servos through 1e12 H on sump, sumn and cmfbc and on the floating bridge nodes; Tian's double injection at fbp/fbn in differential and common mode; the gain again at +-0.3 V of differential output | dc_gain_db, gbw_hz, ugf_hz, phase_margin_deg, cm_ugf_hz, cm_phase_margin_deg, swing_gain_db |
| settle | two cycles of reset, then a cycle whose phi2 is held for 400 ns, with an input that gives a 0.4 V differential step, linear and exponential | settle_ns, reset_u_mv |
| supply | two cycles of reset, then eight or more cycles of DAC codes 7 and 9 through DWA with the chopper toggling | supply_ua |

The loop testbench checks its operating point before it prints anything: the output common mode within 10 mV of vcmo, the summing nodes' common mode within 10 mV of vcmi and the differential output within 10 mV of its target. The gain is the ratio of the differential output to the differential summing-node voltage at 10 Hz, and gbw_hz is that ratio at 10 MHz times 10 MHz. The phase margin is 180 deg plus the phase of the loop gain at its unity crossing, taken between -360 and 0 deg. settle_ns is the last time after the phi2 edge at which the differential output lies outside +-0.4 mV of its value 1 ns before the end of the 400 ns phase. reset_u_mv is the differential output 1 ns before that edge, after one cycle out of reset, and is printed but not judged.

## Results

The figures below are from `signoff run signoff/integrator_sky130.toml -v` and `signoff run signoff/integrator_sg13g2.toml -v` on 2026-12-20, on the design points of the commit that adds this datasheet, read from build/signoff/integrator_KIT/spec/values.csv and the testbench logs. Both integrators are judged on their schematics, with the OTA's schematic inside. SG13G2 has no layout in this release, and the SKY130 integrator has none yet, so signoff holds its rows to the schematic (the items ROW/schematic) and the rows themselves stay pending. The OTA's own rows (input_noise and offset) are judged on the RC-extracted OTA on SKY130.

SKY130, against limits of 60 dB, 55 deg, 45 deg, 40 ns and 250 uA (cm_phase_margin and swing_gain give the lesser of the two configurations):

| Corner | dc_gain (dB) | phase_margin, linear / exponential (deg) | cm_phase_margin (deg) | settle_ns, linear / exponential | supply_ua | swing_gain (dB) | reset_u_mv, linear / exponential |
|---|---|---|---|---|---|---|---|
| tt | 66.0 | 70.6 / 78.7 | 84.9 | 10.8 / 23.8 | 215.8 | 65.1 | 0.00 / 0.00 |
| ss_hot | 65.4 | 73.1 / 81.4 | 84.4 | 18.6 / 37.7 | 191.2 | 62.9 | 1.07 / 0.55 |
| ff_cold | 66.5 | 69.0 / 77.4 | 85.0 | 10.2 / 16.2 | 237.9 | 66.0 | 0.00 / 0.00 |
| sf | 65.3 | 72.1 / 79.9 | 85.3 | 12.2 / 24.8 | 213.7 | 64.6 | 0.00 / -0.00 |
| fs | 66.7 | 68.0 / 77.1 | 84.7 | 13.7 / 23.2 | 217.2 | 65.2 | 0.00 / 0.00 |

Every row is met on the SKY130 schematic. The settle row has 2.3 ns of margin at ss_hot in the exponential configuration, which the split Ci makes the slowest, and the supply row 12 uA at ff_cold. The CMFB holds the output common mode only to the accuracy of the bias replica. In the loop testbench the servo sets cmfbc 22 to 34 mV below vbcm (at ff_cold, tt and ss_hot), and after reset the output common mode of the settle testbench falls further below vcmo (about 0.66 V against 0.77 V during the 400 ns phase at ss_hot). U one cycle after reset lies within 1.07 mV of zero, the largest value being at ss_hot in the linear configuration.

SG13G2, against the same limits:

| Corner | dc_gain (dB) | phase_margin, linear / exponential (deg) | cm_phase_margin (deg) | settle_ns, linear / exponential | supply_ua | swing_gain (dB) | reset_u_mv, linear / exponential |
|---|---|---|---|---|---|---|---|
| tt | 51.1 | 84.4 / 88.5 | 101.0 | 246.9 / 317.4 | 212.5 | 38.0 | 18.45 / 9.90 |
| ss_hot | 48.3 | 86.7 / 92.8 | 101.1 | 306.1 / 352.5 | 188.8 | 34.9 | 156.29 / 77.48 |
| ff_cold | 53.9 | 82.9 / 86.8 | 101.9 | 177.2 / 265.7 | 235.9 | 44.8 | 0.20 / 0.11 |
| sf | 51.4 | 84.3 / 88.5 | 100.3 | 261.8 / 323.4 | 203.5 | 40.4 | 17.98 / 9.55 |
| fs | 50.8 | 84.5 / 88.4 | 101.8 | 225.8 / 308.6 | 220.5 | 36.2 | 17.62 / 9.61 |

On SG13G2 the phase margins and the supply current are met, and the gain misses by 6 to 12 dB as the sizing predicts (doc/sizing.md). The integrator does not settle. U leaves zero by up to 156 mV within one cycle after reset, and a 0.4 V step still moves 177 to 352 ns after the phi2 edge. A transient at tt shows why. During reset the reset switches of fb cannot hold the outputs at vcmo (0.65 V against 0.55 V) against the common-mode current of the OTA, whose load gates are held at a vbcm 27 to 34 mV below the voltage they need (the loop testbench's servo at tt, ss_hot and ff_cold). After reset the summing nodes rise by about 0.2 V within a cycle, and the outputs leave the narrow saturated range that five stacked devices leave at 1.08 V (doc/sizing.md). The settle row, the tail fault and the gain stay pending.

For one settle transient at ss_hot in the exponential configuration, the RC-extracted OTA was put in place of the OTA's schematic in the SKY130 integrator (doc/signoff_runs.md). It settled in 41.2 ns against 37.2 ns for the schematic in the same comparison, so the settle row is expected to miss by about 1 ns once the integrator is extracted, before the wiring of the capacitor array and the switches is counted.

## Loop probe and settling

The loop gain of the loop testbench was compared once with the time constant of the settle testbench, at tt on the SKY130 schematic, from the same two runs as the results above. The time constant was fitted as a straight line through the logarithm of the settling error, over the samples between 1 mV and 40 mV of error. The loop gain gives the closed-loop time constant through its unity-gain frequency f_u and phase margin: a loop of two poles with that margin has its second pole at 2 pi f_u tan(PM), and its closed-loop poles follow from the two.

| Configuration at tt | f_u, phase margin | 1/(2 pi f_u) | closed-loop pole of two poles | fitted from the settle transient |
|---|---|---|---|---|
| exponential | 36.4 MHz, 78.7 deg | 4.38 ns | 3.17 ns | 3.25 ns (24 samples, 9.8 to 21.3 ns after the edge) |
| linear | 58.5 MHz, 70.6 deg | 2.72 ns | a complex pair, envelope 1.92 ns | 1.00 ns (8 samples, 6.8 to 10.3 ns after the edge) |

In the exponential configuration, which sets the settle row, the two methods agree within 3%. In the linear configuration the step is mostly slewing, the error passes from 40 mV to 1 mV in 3.5 ns, and the 8 samples of the 500 ps time step give a time constant half the envelope of the complex pole pair. That configuration settles in 10 to 19 ns at every corner and was not fitted further.
