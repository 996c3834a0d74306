# Sizing

`weyr size KIT` sizes the capacitors and the OTA of one kit and writes design/KIT/point.toml and the report doc/sizing_KIT.md. Its inputs are the [size], [size.KIT] and [KIT] tables of design/system.toml, the loop model's full scale and OSR_eff, the rows and corners of the locked specification, and the gm/ID tables. The point is written only by this command, and `make check` writes it again under build/ so that signoff's rebuilt check compares the two.

## Method

The supply row sets the tail current first. The tail takes what the row leaves at the largest iref_scale after ibias, the cascode diode's bias source, the CMFB replica's source and a margin, in whole fingers of the reference. The tail-side cascode diode's branch is sunk from the tail, and the tail's finger count is chosen so that what is left splits into whole load fingers on each side. The cascodes are then sized at tt for their gm/ID, and the choppers for their on-resistance budget at the worst corner, where the tables hold the switch's device.

Cs comes from the SNR target at full scale and 85 C, with kT/C of both phases and the OTA noise sampled in phi2 against OSR_eff. The pair is sized at ss_hot for the gm that settles the exponential phase to 0.1% in the time left after slewing and switch RC, with the cap-high MIM values and its own gate capacitance in Cp, which takes a few passes. The load in phi2 holds cload, Cc and Cr (shared with Cc in phi2), the cascodes' drains and an allowance for the junctions of the fb-side switches (cout_extra_ff). The pair is sized for the settling row less layout_ns, the time kept for the integrator's layout. The sizing's estimate of the settling at ss_hot, 36.4 ns in doc/sizing_sky130.md, lies 3.4 ns above the SKY130 schematic's 33.0 ns, so layout_ns is set in its terms (3 ns left 7.0 ns of the row on the schematic, doc/integrator.md). In the same way the predicted DC gain must reach the dc_gain row and layout_gain_db at every corner, the gain kept for the layout. On SKY130 the RC extraction of the OTA's layout takes 0.5 to 0.7 dB off the gain of its schematic (doc/integrator.md, row dc_gain_rc), which the prediction does not count, and layout_gain_db is 0.8 dB. The pair cascode's length sets the SKY130 gain, because the pair runs at 0.15 V and its ro is short. Its vgs rises with its length, so the pcas diode is lengthened with it to keep the pair's room at 1.62 V and -40 C. Where the pair would need more than gm_id_max, Cs is lowered in steps of cs_step and the SNR that remains is reported. The loads follow from gm_load/gm_in, in whole fingers that each carry one tail finger's current. Their finger width is the tabulated width nearest to the one that gm/ID asks, so that every device built of that finger is looked up where it is drawn. The cascode diodes follow from the drain-source voltage that each should set, unless design/system.toml gives a diode whole, which it must on SKY130, where a diode's threshold depends on the width that is being sized. Every capacitor is a whole number of one square MIM unit. The switches of the network are built of copies of a unit that design/system.toml gives (section Switches). The trim of Cia is a binary array of the kit's smallest MIM square behind a bridge of whole elements, with the smallest bridge whose codes span the range that the spread of g_U asks for, and a copy held at the middle code sits in Ck so that the middle code keeps g_U at 1 + k. The bridge is chosen on the element as the sizing counts it and on the codes' middle; counted in the kit's model, with the middle code one step above the middle of the codes, the built range falls short of the need above the middle code on both kits (doc/sizing_KIT.md, section Trim of Cia), and tests/test_size.py compares that step with ngspice.

vcmi and vcmo are placed on a 10 mV grid so that the smallest of five rooms is largest over the corners and the crossings of the range: the tail's, the pair's and the loads' drain-source room, and the output's room on either side of the swing. The crossings are every pairing of the lowest and highest supply and temperature that the corners span (1.62 and 1.98 V, -40 and 85 C on SKY130) with each process of range_processes in [KIT] of design/system.toml (tt, ss and ff), and each takes the passives and iref_scale of its process's corner. The tail node sits at vcmi plus the pair's source-gate voltage, which on SKY130 is 0.26 V larger at ss and -40 C than at ff and 85 C, so the low supply meets the tail's least room at -40 C and the output sides meet theirs at 85 C, and neither falls on a corner. Where a cascode diode is given whole, the pair's or the loads' drain-source voltage in the rooms is the one that the diode gives at that condition (its gate-source voltage less its cascode's and the chopper's drop), because the diode's node and the cascode's move apart with temperature. A diode that the sizing sizes gives the asked voltage at tt, and that voltage is used. The input common-mode tolerance is the smaller of the tail's and the pair side's room at the worst condition, and the point names the direction of the input's common mode that uses it (input_cm_toward), because the summing nodes move against the input and the tail node follows them. A tolerance of zero or below means that the stack has no room, which the report says as such. `weyr margins KIT` then simulates every device at every corner and crossing with the outputs at vcmo and swung both ways, and is the check. The crossings' gm/ID tables (range_PROCESS_cold and range_PROCESS_hot, swept up to the highest supply) hold no noise, which the sizing reads only at the corners, and a noise lookup in them fails.

The rooms at the crossings were compared once with `weyr margins sky130` on the point of 2026-12-21, whose pair cascode was 1 um long, where a room plus the 25 mV floor is the saturation margin that the simulation should give. The tail's room at ss_low_cold is 2 mV in the report against a simulated margin of 39.2 mV for the tail (27 mV predicted), the load side's at ss_high_hot 3 mV against 27.4 mV for the load cascode with the outputs swung (28 mV predicted), and the pair side's at ff_low_hot 10 mV against 37.7 mV for the pair cascode (35 mV predicted). Before the diodes' own drain-source voltages were taken, the rooms used the asked ones, and the pair side at ff_low_hot came out 16 mV where the simulation gave -27 mV, because the pcas diode left the pair 0.21 V where 0.15 V was asked.

## Switches

Each switch role of the network is built of copies of its unit in design/system.toml, and `weyr size` takes the fewest copies that meet the role's rule at every corner. The on-resistance comes from an ngspice operating point of one finger of each device at every voltage that the role passes, with 1 mV across it and its gate at the far rail (build/KIT/switches). A role that charges its capacitor in phi1 must settle it to the settling error within the phase, and a role in phi2 shares the switch time of the settling budget (switch_ns) with the switches in series with it. The on-resistance of every role at every corner, what it charges and the rule that set it are in the report of each kit.

The reset lasts phi1 of a conversion's first cycle (46.8 ns) and must bring U within reset_residual_mv of zero from the clipped output of an overloaded conversion. The outputs cannot leave the supply, so the clipped output is taken as the supply at each corner, and the time constant of U may be reset_fraction of window / ln(U_clip / residual). The time constant comes from a half circuit of three nodes: the summing node on Cp and fb on cload, the output drains and Cc, joined by Cia and by Ck behind its two switches, each node held by its reset switch. The OTA is active in reset, and in one of the chopper's two states it drives fb from the summing node in the sense that holds U up, so its gm is counted in that sense. For two nodes the time constant is close to R_sum (Ci + Cp) + R_fb (Ci + C_fb) + gm R_sum R_fb Ci, and the last term is about a quarter of the whole on the SKY130 point at ss_hot. The summing-node and fb switches are sized together for the least width. The fb switches also carry the loads' common-mode current in reset, gm_load times the gap of vbcm with three sigma of its random part, and their drop must stay within the output allowance of the CMFB reference. Where the stack leaves no allowance (SG13G2) no switch can meet that rule, and it is not applied. The cmfb switch takes the load gates and both Cc to vbcm within the same time constant.

The model was compared with the overload configuration of the cycle testbench on the SKY130 schematic at ss_hot (`signoff sim signoff/integrator_sky130.toml cycle --corner ss_hot --schematic`, U read every 5 ns of the reset). With one summing-node and two fb units U fell with a time constant of 6.3 ns against 5.4 ns from the model, and with two of each 4.6 ns against 3.8 ns, so the model runs 14 to 18% fast. reset_fraction (0.7) covers that and the charge that the switches release as they open, 0.3 mV in the first of those runs. The discharge through one unit of the SKY130 summing-node switch at tt took 0.60 ns on 1 pF against 597 ohm from the operating point (tests/test_switches.py).

## CMFB reference

vbcm is the gate voltage at which the loads carry the pair's current with the outputs at vcmo, and the CMFB restores cmfbc to it after every reset. It comes from a replica of r fingers of the load's own finger, fed by r fingers of the tail's mirror. A copy of the tail-side cascode diode's finger, on the same gate, holds the sources' drains at the tail's drain voltage, so that they carry the tail's finger current. A copy of the load cascode at its current density puts the replica's drain near the loads' drain voltage. The sink of the tail-side diode's branch is built of load fingers on the replica's gate.

The report gives, at every corner, vbcm and the gate that the loads need, both from the tables at the load finger's own width, and their gap as the loop testbench prints it (cmfb_gap_mv, the needed gate less vbcm). The random gap is three sigma of the replica's and the sources' threshold mismatch over their finger areas, with the source's scaled by the ratio of its gm/ID to the replica's, and the smaller terms of the tail and the loads. After reset cmfbc starts at vbcm, and the CMFB capacitors move the load gates through the divider (Cc + Cr)/(Cc + Cr + Cgate) in phi2, so the outputs' common mode one cycle after reset is the gap divided by the divider. The allowance is the least room that the two output sides of the stack leave beyond the swing at the worst corner. Cc = Cr is the fewest units, up to cmfb_units_max, whose common mode with the systematic and three sigma of the random gap keeps within it, and the replica takes as many source fingers as the supply leaves beside the tail. Where no count keeps within the allowance the fewest units are kept and the miss is reported, because every unit adds to the settling load of every die.

On SKY130 no count does. A source finger of the tail's mirror runs at gm/ID 13 against the replica's 6.4, so its threshold mismatch reaches the replica's gate doubled, and three sigma of the random gap is about 15 mV against a systematic gap of 1 to 3 mV. With one unit each the divider is 0.39 at ss_hot, and a three-sigma die would start about 45 mV from vcmo. The divider is at most 1, so the allowance of 3.3 mV would need three sigma of the gap below 3.3 mV, which takes about twenty times the replica's and the source's finger area. The nominal figure is held by the out_cm row of the settle testbench, and the spread over mismatch is recorded in doc/integrator.md.

The point also carries what the cycle testbench takes from the sizing: the full scale of the loop model, the tolerance above, and the summing node's parasitic capacitance in two parts, cp_ff (cp_extra_ff, the switches and wiring on the summing node) and cp_ota_ff (the pair's gate capacitance, beyond the input chopper).

## Start-up

The bias of the OTA closes on itself. On SKY130 vbcm comes from the level shifter xbtl, whose gate is the tail-side cascode diode's node vbpc, and vbpc is pulled down only by the sink xbsk, whose gate is vbcm. The loop therefore also rests with no current in the tail, the cascodes or the replica, and a supply ramp lands there. The start-up device xbsu, an NMOS from the replica's source node vtr to vbcm with its gate on vbpc, takes the loop out of that state. With the tail dead vbpc sits near the supply, so xbsu passes the current of the replica's source into vbcm, which sets vbcm where the replica carries that current and turns xbsk on. Once the OTA is biased vbpc lies below vbcm, and xbsu is off. Its current comes from the replica's own source in either state, so a leak through it changes only how that current splits with xbtl and adds nothing to the supply.

The device is given whole in [size.sky130] of design/system.toml. It is a low-threshold device, because its source sits at vbcm, and a regular one at -40 C could not lift vbcm to the replica's gate and left the bias part way up (doc/signoff_runs.md, section Start-up device). The report gives its gate-source voltage at the biased point of every corner from the sizing's own node voltages (the tail node less the diode's vgs, against vbcm), with its threshold read from the tables at VSB = 0, which the body effect only raises. A margin below startup_off_mv of [sky130] is reported as a miss, and `weyr margins` measures the same margin from the operating point at every corner and fails below the same floor. The startup testbench ramps the supply and judges the whole start.

The sizing's gate-source voltages were compared once with the operating points of `weyr margins sky130` on the point placed at the corners alone (chop 1, outputs at vcmo, 2026-12-21): -0.174, -0.256, -0.074, -0.210 and -0.142 V at tt, ss_hot, ff_cold, sf and fs against -0.181, -0.248, -0.095, -0.207 and -0.159 V simulated. The table's threshold at tt, 0.518 V at VSB = 0, equals that of a one-device ngspice deck at the same bias, and the simulated thresholds at the device's own VSB of about 0.85 V are 0.61 to 0.69 V, so the sizing's margins of 626 to 747 mV lie 124 to 151 mV under the simulated 771 to 874 mV.

## Prediction

`weyr predict KIT` compares the sizing's DC gain and GBW of the OTA with the loop testbench's exponential configuration at every corner, and fails when either simulated figure lies more than 20% from the prediction (the gain as a voltage ratio). The testbench holds the integrator in phi2 of an exponential cycle, chop high, trim at code 8, fb strapped to the outputs and cload on each, and prints the OTA's gain from its gates to its outputs with the network as its load: exp_dc_gain_db at 10 Hz, and exp_gbw_hz, |A| at 10 MHz times 10 MHz (doc/integrator.md, section Testbenches). The OTA in it is the one that is signed off: on SKY130 weyr predict draws the OTA's layout from the point and takes its RC extraction from `signoff extract`, and on SG13G2, which has no layout in this release, the schematic. Netlists, layout and runs are written to build/KIT/predict. `make check` runs it on both kits (tests/test_predict.py).

The prediction takes each side at its share of the tail's current at the tail's own drain-source voltage, the supply less vcmi and the pair's source-gate voltage, about 7% below the share of the tail's fingers at ss_hot. The pair's and the loads' drain-source voltages are the diodes' gate voltages less the cascodes' and the choppers' drops, each cascode and the tail-side diode at the source-bulk voltage of its own node. The GBW is gm_out / (2 pi CL). gm_out is the pair's gm less what its own gds keeps from the cascode's source, 1/(gm + gmb) behind the pair chopper (about 5% at ss_hot). CL is the load of phi2 in an exponential cycle: cload, Cc and Cr, the cascodes' drains, cout_extra_ff and Cia (1 - beta), with beta = Cia / (Cia + Ck + Cs + Cp) and Cp the pair's Cgg and cp_extra_ff, every capacitor as the kit's model gives it at the corner. The SKY130 MIM model grows each side by 0.15 um at typical, 0.245 um at cap high and 0.055 um at cap low, so the 5.15 um unit is 56.2, 64.9 and 48.2 fF, against 53.0 fF of drawn area at typical; tests/test_size.py compares the prediction's squares with ngspice at the three capacitor corners. The pair and the switches are still sized at the share of the tail's fingers and on the drawn area (section Method), and the settling estimate of the sizing report stays in those terms.

| Corner | SKY130 DC gain, predicted and simulated | SKY130 GBW | SG13G2 DC gain | SG13G2 GBW |
|---|---|---|---|---|
| tt | 63.39, 62.83 dB (0.937) | 186.9, 170.0 MHz (0.910) | 51.49, 50.95 dB (0.940) | 169.4, 153.2 MHz (0.904) |
| ss_hot | 61.79, 61.27 dB (0.941) | 139.4, 126.0 MHz (0.904) | 48.89, 48.56 dB (0.962) | 123.8, 113.4 MHz (0.916) |
| ff_cold | 64.49, 63.79 dB (0.922) | 262.8, 239.4 MHz (0.911) | 54.23, 53.68 dB (0.938) | 236.2, 212.4 MHz (0.899) |
| sf | 62.78, 61.98 dB (0.912) | 183.3, 167.1 MHz (0.912) | 51.74, 51.18 dB (0.938) | 162.8, 148.3 MHz (0.911) |
| fs | 64.49, 63.65 dB (0.908) | 191.7, 172.9 MHz (0.902) | 51.32, 50.80 dB (0.942) | 175.9, 158.4 MHz (0.900) |

The figures are from `python -m weyr.cli predict sky130 -j 5` (RC-extracted OTA) and `python -m weyr.cli predict sg13g2 -j 3` (schematic) on the committed points of 2026-12-22, with the ratio of simulated to predicted in brackets. On the SKY130 schematic OTA the same loop testbench (`signoff run signoff/integrator_sky130.toml -v -j 5`, same day) gave 188.5, 139.3, 266.5, 185.7 and 191.1 MHz and 63.44, 61.88, 64.44, 62.70 and 64.14 dB at tt, ss_hot, ff_cold, sf and fs, within 1.5% of the predicted GBW and 0.4 dB of the gain. The extraction takes about 10% off the GBW and 0.5 to 0.7 dB off the gain, which the prediction does not count and layout_gain_db keeps (section Method). On the point before, whose pair cascode was 1 um long, the OTA's own wiring was about 68 fF on each output and 33 fF on each input, summed from the capacitors of the extraction that `signoff extract` wrote for its run. cout_extra_ff (100 fF) stands for the fb-side switches' junctions, about 40 fF, and cp_extra_ff (150 fF) for the summing node's switches, about 68 fF, both summed from ngspice's device capacitances in a scratch copy of the loop testbench's operating point at tt on the schematic (same day).

The loop testbench's GBW is compared with a second simulation, a copy of its deck at tt on the schematic whose ac drive sits in sources between the input chopper and the OTA's gates, so that the outputs keep their load (tests/test_predict.py, within 5% and 0.1 dB): on 2026-12-22, on the point whose pair cascode was 1 um long, |A| at 10 MHz gave 188.5 MHz against the testbench's 186.0 MHz, and the gain at 10 Hz 62.091 dB in both. At ss_hot a scratch copy of the same deck, run twice with cload at 0.5 and 1 pF, split the load: the OTA's transconductance at 10 MHz 1.063 mS (the pair's gm 1.121 mS at 84.1 uA, where the sizing gives the side 84.0 uA and gm_out 1.059 mS), the OTA's own output capacitance 75 fF, and the network at fb 0.643 pF, so 1.218 pF in all against the prediction's 1.232 pF.

The gm/ID table read one L column short (tests/faults/gmid_wrong_length.patch, applied to a copy of weyr/gmid.py) predicts the SKY130 gain at 51.3 to 54.8 dB, 2.4 to 2.7 times off the same simulation in voltage, and the test fails it at every corner. Before the tables had a width axis, the SKY130 gain was predicted at 63.5 dB against 66.0 dB of the ac testbench (ratio 1.344, a miss), because a table drawn 5 um wide put the narrow cascode diode xbnc's gate about 50 mV low. The ac testbench, with Cia and Ck as ideal capacitors, stays in signoff/integrator_KIT.toml and in tests/test_predict.py, where its GBW is compared with gm / (2 pi (cload + C_out + Cia)).

## SG13G2 headroom

The SG13G2 point misses the saturation floor of 25 mV at ss_hot (`weyr margins sg13g2`), so `make` runs the margins check of SKY130 only and the miss is listed in signoff/pending. PSP reports no vdsat below about 120 mV, even in weak inversion, and at ss_hot (1.08 V) the five stacked devices need about 0.88 V with their margins and both choppers about 16 mV more. That leaves 37 mV for all rooms at an output swing of +-75 mV, which is already below the +-0.2 V of SKY130 and only 1.5 times the loop's largest output of +-51 mV. The sizing's own estimate of the rooms is 27 mV short, because the pair and load drain-source voltages that the diodes set lie below their needs.

| Attempt | Worst margin in weyr margins sg13g2 |
|---|---|
| swing +-75 mV, diodes sized from the tables at L = 1 um (one was clipped at the minimum width) | -40.1 mV (xnc1, ss_hot) |
| as above, with the bias sources' current taken from the mirror with its own drain voltage | -15.2 mV (xl2, ss_hot) |
| as above, diodes lengthened to be at least 1 um wide (the committed point) | -47.2 mV (xnc1, ss_hot) |
| the cascode diodes of the hand-sized test point (tests/cases/sg13g2/point.toml) | -44.0 mV (xnc1, ss_hot) |

The SG13G2 OTA also stays near 50 dB of gain, against the 60 dB of the dc_gain row, because the short-channel devices at 1.08 V give each cascode too little gm ro. Both belong to the SG13G2 integrator's rows, which are pending.
