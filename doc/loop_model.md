# Loop model

The loop model is the behavioural model of the linear-exponential incremental converter of the paper "A 550µW 20kHz BW 100.8dB SNDR Linear-Exponential Multi-Bit Incremental Converter with 256-cycles in 65nm CMOS" (section "Linear-Exponential Incremental Converter"), as this project builds it. It gives the sizing its decimation weights, OSR_eff, the full scale of each kit and the thermal-noise budget. `weyr model` (or `make model`) runs it for both kits, prints the tables below and writes the plots to build/model. The code is in weyr/model.py (the loop) and weyr/study.py (the tables and plots).

## The loop

Every conversion starts from reset and runs 256 cycles, 246 linear and 10 exponential, with k = 1 and input feedforward. The 17-level quantizer adds the integrator output to the input sample and compares it with thresholds that share one common comparator offset. Its code drives a 16-element unit DAC through data-weighted averaging (DWA), and every unit capacitor of Cs carries its own mismatch. The DWA pointer starts at element 0 in every conversion, like the rest of the loop.

Each cycle is solved from the charge equations of the network per side (Cs, Cia, Ck, the summing node's own parasitic Cp and the capacitance at the OTA's inputs Cp_ota), with an OTA of finite gain whose offset sits at its inputs. Cp_ota, mostly the input pair's gates, lies beyond the input chopper, so a toggle hands each summing node the charge that the other one held there. In phi1 Cs samples the input against vcmi while the summing node floats. In an exponential cycle Ck leaves the summing node, its summing-side plate goes to vcmi and its fb side samples the output. In phi2 Cs switches to the DAC and, in an exponential cycle, Ck rejoins the summing node with its fb side at vcmo. Reset leaves every plate of Cia, Ck and Cp without charge. The OTA offset enters an exponential cycle as (Cs + Ck)/Cia times the offset, three times for the plan's capacitors, and a chopper toggle moves the output by twice the offset times (Cia + Cp)/Cia while the summing node floats in phi1. Cp_ota does not add to that step, because the pair's gates keep their own voltage across the toggle. The cycle testbench showed it (doc/integrator.md): with all of the pair's gates counted on the summing node, the offset configuration's toggled linear cycles missed the model by 6% of delta on the SKY130 schematic, and by 1.2% to 2.2% with them counted beyond the chopper, the rest being the summing node's own capacitance.

The quantizer takes the output held by the last phi2, so it does not see a chopper toggle of the following phi1. A toggle inside the exponential phase then adds seven times the offset in one cycle (with Cp = 0), which the plan uses to keep the chopper in its last linear state through the exponential phase. The chopper toggles in every linear cycle and holds through the exponential phase by default (`chop_exponential = "hold"`), and `"toggle"` keeps it toggling for the study.

Thermal noise is added to every input sample as an input-referred Gaussian source with the variance of kT/C of both phases (4kT/Cs) and the OTA noise sampled in phi2, 2kT gamma (1 + gm_load/gm_in)/(beta CL), referred to the input through Cs/Ci. Every random draw has a fixed seed. The quantizer reports overload when its input leaves +-8.5 delta.

## Parameters

The parameters come from the [model], [model.sky130] and [model.sg13g2] tables of design/system.toml. A key that the file does not set takes the embedded default, which is the plan's value, and an unknown key or a value of the wrong kind stops the model with a message that names the file and the key.

| Key | Default | Meaning |
|---|---|---|
| cycles, exponential_cycles | 256, 10 | cycles per conversion, and the exponential ones at its end |
| k | 1 | NC coefficient, Ck = k * Cia |
| levels | 17 | quantizer levels; the DAC has levels - 1 units |
| clock_hz | 10.24 MHz | clock, 40 kS/s with 256 cycles |
| vrefp, vrefn | 1.35, 0.45 V (SKY130); 0.9, 0.3 V (SG13G2) | DAC references; delta = 2 (vrefp - vrefn)/16 |
| cs, ci, cp, cp_ota | 1.6, 1.6, 0.15, 0.3 pF (SKY130); 1.8, 1.8, 0.15, 0.3 pF (SG13G2) | per side; Ci is split into Cia = Ci/(1 + k) and Ck; cp on the summing node, cp_ota at the OTA's inputs beyond the input chopper |
| element_sigma | 0.40% (SKY130), 0.12% (SG13G2) | mismatch of one Cs unit, from the kit's MIM mismatch model for a unit of Cs/16 |
| ota_gain_db, ota_offset, comparator_offset | 60 dB, 0, 0 | OTA and quantizer errors |
| chopping, chop_exponential, dwa, noise | true, "hold", true, true | switches of the study |
| temperature_c, gamma, load_ratio, beta, cl | 85 C, 0.667, 0.5, 0.45, 1.5 pF | thermal-noise budget |
| seed | 1 | seed of the mismatch draw (the noise uses seed + 1) |
| full_scale_offset, full_scale_room, full_scale_step, full_scale_max | 9 mV, 0.25, 0.25, 7 | the full-scale rule, in volts and in delta |

The capacitors, the noise factors and Cp are the plan's estimates, with its 0.45 pF of Cp split into 0.15 pF of switches and wiring on the summing node and 0.3 pF of the pair's gates. The sizing replaces the noise budget with its own figures from the gm/ID tables.

## Decimation weights

The weights are read from the charge equations with an ideal OTA. One linear and one exponential cycle give the coefficients of U and of X - D, and unrolling them over the conversion gives the weight of every code. Normalised to the first cycle, every linear code weighs 1 and exponential code m weighs g_U^-m with g_U = (Cia + Ck)/Cia, because Cs/Ci times g_U equals g_X = Cs/Cia exactly. A change of Cs therefore leaves the normalised weights as they are, and a change of Ck changes them. OSR_eff = (sum w)^2 / sum(w^2).

| Weights over 256 cycles | OSR_eff | Reduction from 256 | Paper, Fig. 1 |
|---|---|---|---|
| first order | 256.0 | 0.0% | 0% |
| second order | 192.4 | 24.9% | 23% |
| fourth order | 112.7 | 56.0% | 57% |
| exponential alone | 3.0 | 98.8% | 99% |
| linear-exponential | 248.7 | 2.9% | not given |

The published reductions are printed beside the computed ones and gate nothing. The second-order weights are N - n and the fourth-order weights the binomial C(N - n + 2, 3).

## Full scale

Full scale is the largest input, in steps of delta/4 and at most 7 delta, for which no DC input inside it overloads the quantizer with a 9 mV OTA offset held over the exponential phase and a common comparator offset of delta/4, both signs of each. The DC inputs are swept in steps of 0.0005 delta with the plan's capacitors and a 60 dB OTA. The room is 8.5 delta less the largest quantizer input seen with the offset alone.

| Kit | delta (mV) | Full scale (delta) | Full scale (V) | Room (mV) | Room (delta) | Room at 7 delta (mV) | First overload, chopper toggling (delta) | g_U | g_X |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | 112.5 | 7 | 0.7875 | 30.4 | 0.270 | 30.4 | 6.892 | 2.000 | 2.000 |
| sg13g2 | 75.0 | 6.75 | 0.5063 | 31.3 | 0.417 | 11.9 | 6.611 | 2.000 | 2.000 |

SKY130 keeps 7 delta. On SG13G2 the same 9 mV is a larger part of delta, and 7 delta leaves only 11.9 mV for the comparators, so full scale falls to 6.75 delta (0.506 V). A chopper that kept toggling through the exponential phase would overload both kits inside their full scale even without comparator offset (the column "first overload"). The sizing takes the full scale from `weyr.model.full_scale`.

## Thermal noise

| Kit | Cs (pF) | 4kT/Cs (nV^2) | OTA in phi2 (nV^2) | OSR_eff | Noise per conversion (uV rms) | SNR at full scale (dB) |
|---|---|---|---|---|---|---|
| sky130 | 1.60 | 12.36 | 14.66 | 248.7 | 10.42 | 94.6 |
| sg13g2 | 1.80 | 10.99 | 14.66 | 248.7 | 10.16 | 90.9 |

The SNR is that of a full-scale sine at 85 C against the noise of both terms, averaged by OSR_eff. At the plan's estimates both kits fall short of their targets (95 dB and 92 dB), SG13G2 by 1.1 dB because its full scale came down. The sizing sets Cs from the same two terms with its own gm, beta and CL.

## Conversions

A sine of -0.9 dB of full scale at 1943.4 Hz (bin 199 of 4096 conversions, one output per conversion) gives the SNDR, and 2001 DC inputs within full scale give the conversion error. Each configuration adds one error source to the one above it. The decimation filter always uses the weights of an ideal OTA, because it cannot know the OTA's gain.

SKY130:

| Configuration | SNDR (dB) | DC error mean (uV) | DC error rms (uV) | Largest \|U\| (delta) | Overloaded conversions (sine and DC) |
|---|---|---|---|---|---|
| ideal, linear-exponential | 125.9 | 0.00 | 0.26 | 1.000 | 0 |
| ideal, first order (no exponential phase) | 71.9 | -0.00 | 126.82 | 0.500 | 0 |
| unit mismatch 0.40%, DWA | 119.3 | -0.90 | 1.05 | 1.013 | 0 |
| unit mismatch 0.40%, no DWA | 70.7 | -257.81 | 313.62 | 1.010 | 0 |
| mismatch, DWA, kT/C and OTA noise | 93.7 | -0.65 | 10.65 | 1.013 | 0 |
| mismatch, DWA, noise, OTA gain 60 dB | 93.4 | -0.60 | 11.02 | 1.014 | 0 |
| mismatch, DWA, noise, 60 dB, 9 mV offset, chopper held in exponential phase | 93.4 | -141.67 | 142.09 | 1.245 | 0 |
| mismatch, DWA, noise, 60 dB, 9 mV offset, chopper toggling in exponential phase | 93.4 | 60.12 | 61.12 | 1.629 | 6 |

SG13G2:

| Configuration | SNDR (dB) | DC error mean (uV) | DC error rms (uV) | Largest \|U\| (delta) | Overloaded conversions (sine and DC) |
|---|---|---|---|---|---|
| ideal, linear-exponential | 125.6 | -0.00 | 0.17 | 1.000 | 0 |
| ideal, first order (no exponential phase) | 71.6 | 0.00 | 84.55 | 0.500 | 0 |
| unit mismatch 0.12%, DWA | 124.3 | -0.18 | 0.27 | 1.003 | 0 |
| unit mismatch 0.12%, no DWA | 81.0 | -53.63 | 63.58 | 1.003 | 0 |
| mismatch, DWA, kT/C and OTA noise | 90.1 | 0.07 | 10.33 | 1.010 | 0 |
| mismatch, DWA, noise, OTA gain 60 dB | 90.0 | 0.10 | 10.52 | 1.005 | 0 |
| mismatch, DWA, noise, 60 dB, 9 mV offset, chopper held in exponential phase | 90.0 | -141.41 | 141.80 | 1.364 | 0 |
| mismatch, DWA, noise, 60 dB, 9 mV offset, chopper toggling in exponential phase | 90.0 | 59.40 | 60.31 | 1.921 | 14 |

The exponential phase raises the SQNR from 72 dB to 126 dB, against the paper's measured 73.0 dB to 100.8 dB of SNDR, which includes its noise. The noiseless error of 0.26 uV rms on SKY130 is the last quantization error alone. DWA gains 49 dB on SKY130 and 43 dB on SG13G2 for one mismatch draw each (the paper measured 28 dB). With noise the SNDR lies within 0.1 dB of the thermal SNR at -0.9 dB of full scale, so the converter is thermal-noise limited.

A held offset leaves a conversion offset, because the chopper does not cancel the exponential phase. For 9 mV it is 142 uV on SKY130. A hand calculation with an ideal OTA gives the same figure. The first cycle from reset adds s (1 + (Cp + Cp_ota)/Ci + Cs/Ci), because the summing node and the OTA's inputs both move from zero to s, and the 245 toggles after it add -s (2 (1 + Cp/Ci) + Cs/Ci) between them, so the linear phase leaves s ((Cp_ota - Cp)/Ci - 1) = -0.906 s on U. Each exponential cycle adds -3 s, so U[256] holds -(1024 * 0.906 + 3 * 1023) s, and dividing by the code weight Cs/Ci * 2^10 * sum(w) = 253952 gives -0.01574 s, or -142 uV. `tests/test_model.py::test_conversion_offset_by_hand` holds the model to this calculation. With a toggling chopper the offset falls to about 60 uV, but the quantizer overloads near full scale on both kits, which is why the chopper holds. The plot largest_u_KIT.png shows both modes against the DC input.

## OTA gain

The DC error of noiseless conversions against the OTA's gain, with the weights of an ideal OTA, next to the thermal noise of one conversion:

| OTA gain (dB) | SKY130 error (uV rms) | SG13G2 error (uV rms) | SKY130 noise (uV rms) | SG13G2 noise (uV rms) |
|---|---|---|---|---|
| 40 | 60.63 | 37.32 | 10.42 | 10.16 |
| 50 | 10.97 | 7.08 | 10.42 | 10.16 |
| 60 | 2.97 | 1.88 | 10.42 | 10.16 |
| 70 | 1.00 | 0.63 | 10.42 | 10.16 |
| 80 | 0.40 | 0.25 | 10.42 | 10.16 |
| inf | 0.26 | 0.17 | 10.42 | 10.16 |

A gain of 60 dB keeps the conversion error a factor of 3.5 (SKY130) and 5.4 (SG13G2) below the thermal noise. With finite gain the OTA's inputs carry U/A, and every toggle of the input chopper hands that charge on the pair's gates to the other summing node, so the error grows faster with falling gain than it would without the chopper. A straight-line fit removes almost nothing of it, so the error is a pattern over the input and not a gain error.

## Plots

| File | Contents |
|---|---|
| build/model/weights.png | the five weight sets over 256 cycles |
| build/model/spectrum_KIT.png | spectrum of the sine with mismatch, DWA, noise, 60 dB and a held 9 mV offset |
| build/model/sqnr_level_KIT.png | SQNR of the ideal loop with and without the exponential phase, and SNDR with every error, against the input level |
| build/model/largest_u_KIT.png | largest \|U\| against the DC input up to 8 delta, ideal and with 9 mV held or toggling |

## Run

The tables above are from `.venv/bin/weyr model` on 2026-12-20, after the capacitance at the OTA's inputs was moved beyond the input chopper, which took 63 s. The tables are also written to build/model/report.md by every run. The calibration of k from a calibration conversion is not part of the model yet and stays pending as model:calibration:k.
