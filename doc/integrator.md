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
| MIM unit | 5.15 x 5.15 um, 53.0 fF of drawn area | 8.1 x 8.1 um, 98.4 fF |
| Cs | 16 units, one per DAC element | 16 units |
| Cia, Ck | 8 units each | 8 units each |
| trim of Cia | bridge of 2 elements of 2 x 2 um, array of 1, 2, 4 and 8 elements | bridge of 22 elements of 1.14 x 1.14 um, array of 1, 2, 4 and 8 elements |
| copy of the trim in Ck | held at code 8 (the top bit) | held at code 8 |
| Cc, Cr of the CMFB | 1 unit each | 1 unit each |

In phi1 the bottom plates of Cs follow the inputs through the sample switches, which open on phi1d, and the top plates sit at vcmi. In phi2 the top plates join the summing node, and each bottom plate goes through the reference switch (phi2d) to vrefp or vrefn as its DAC bit selects. Ck's summing side joins the summing node on expb or phi2 and goes to vcmi through two switches in series on exp and phi1. Its fb side joins fb on expb or phi1d and goes to vcmo through two switches in series on exp and phi2. In a linear cycle Ck is therefore part of Ci, and in an exponential cycle it samples U in phi1 and empties onto Cia in phi2. Ck is sampled like Cs, with its summing side let go on phi1 and its fb side half a nanosecond later on phi1d, so that the charge of the fb-side transmission gate, which depends on U, does not land on Ck. With both sides on phi1 the cycle testbench found the exponential steps up to 1.3% of delta off at ff_cold (2.4% with a 9 mV offset), and 0.4% (0.95%) with the fb side on phi1d. exp must change only in phi1, like chop and the DAC bits. Cr is charged to vcmo and vbcm in phi1 and placed across Cc in phi2. rst is high in phi1 of a conversion's first cycle and ties the summing nodes to vcmi, fb and the trim's bridge nodes to vcmo, and cmfbc to vbcm. Ck then holds vcmo - vcmi on its two sides whether exp is high or low, so it moves no charge in the phi2 that follows in either kind of cycle.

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

Each role is built of copies of a unit given in design/system.toml, and `weyr size` takes the fewest copies that meet the role's rule at every corner (doc/sizing.md, section Switches). Their counts are in design/KIT/point.toml and the on-resistance of every role at every corner in the sizing report of each kit. The input chopper is straight when chop is high, where sump drives the OTA input that is inverting for outp.

## Timing

| Event in a cycle of 97.66 ns | Time from the start of the cycle |
|---|---|
| phi1 rises | 0 |
| rst rises, in the first cycle of a conversion | 0 |
| exp, chop and the DAC bits change | 2 ns |
| rst falls | 46.8 ns |
| phi1 falls | 46.8 ns |
| phi1d falls | 47.3 ns |
| phi2 and phi2d rise | 48.3 ns |
| phi2 falls | 95.1 ns |
| phi2d falls | 95.6 ns |

Every edge takes 0.1 ns. The testbenches build these waveforms from a list of cycles (weyr/clock.py). The settling time is counted from the rising edge of phi2.

## Testbenches

| Testbench | What it runs | Figures |
|---|---|---|
| loop | op and ac in phi2, linear and exponential, DAC at its middle code; servos through 1e12 H on sump, sumn and cmfbc and on the floating bridge nodes; Tian's double injection at fbp/fbn in differential and common mode; the gain again at +-0.3 V of differential output | dc_gain_db, gbw_hz, ugf_hz, phase_margin_deg, cm_ugf_hz, cm_phase_margin_deg, swing_gain_db, cmfb_gap_mv, exp_dc_gain_db, exp_gbw_hz |
| loop_rc | the loop testbench, run by `weyr loop` with the OTA that signoff gives a command of cell ota (on SKY130 the RC extraction of its layout) inside the integrator's schematic | the loop testbench's figures |
| settle | one cycle, reset in its phi1, whose phi2 is held for 400 ns, with an input that gives a 0.4 V differential step, linear and exponential | settle_ns, reset_u_mv, out_cm_mv |
| supply | a cycle reset in its phi1, then eight or more cycles of DAC codes 7 and 9 through DWA with the chopper toggling, averaged from the first of them | supply_ua |
| cycle | a cycle reset in its phi1, then twelve cycles of inputs and DAC codes chosen by the loop model, in three configurations, and a fourth that clips U and then resets it | cycle_error_pct, sum_cm_mv, reset_u_mv, overload_u_mv |

The loop testbench checks its operating point before it prints anything: the output common mode within 10 mV of vcmo, the summing nodes' common mode within 10 mV of vcmi and the differential output within 10 mV of its target. The gain is the ratio of the differential output to the differential summing-node voltage at 10 Hz. gbw_hz is |A| at 10 MHz times 10 MHz, where A is the OTA's gain from its gates to its outputs with the network as its load, the loop gain over the network's transfer from fb to the summing nodes in the voltage run. The ratio of outputs to summing nodes in the voltage run would leave Cia's current out of the load above a few MHz, because the probe's own voltage at fb adds to the outputs'. The exponential configuration's gain and GBW are printed again as exp_dc_gain_db and exp_gbw_hz, which `weyr predict` compares with the sizing (doc/sizing.md, section Prediction). The phase margin is 180 deg plus the phase of the loop gain at its unity crossing, taken between -360 and 0 deg. settle_ns is the last time after the phi2 edge at which the differential output lies outside +-0.4 mV of its value 1 ns before the end of the 400 ns phase. The settle testbench's reset_u_mv is the differential output 1 ns before that edge, after a reset from a quiet start, and is printed but not judged. The reset from a clipped output is judged in the cycle testbench (section Cycle testbench).

### Output common mode

After reset cmfbc starts at vbcm, the bias that the OTA makes for the load gates. Where vbcm misses the gate that the loads need, the CMFB can move the gates only by moving the outputs, through the divider (Cc + Cr)/(Cc + Cr + Cgate), so the outputs' common mode leaves vcmo by several times that gap. vbcm therefore comes from a replica of the load's own finger at the load's current density and drain voltage (section CMFB reference of doc/sizing.md). Two figures show how well it sits, each printed once for every configuration.

| Figure | Testbench | Measured |
|---|---|---|
| cmfb_gap_mv | loop | (v(xdut.cmfbc) - v(xdut.vbcm)) x 1000 at the operating point, after the op check, where the servo has set cmfbc to the gate that the loads need |
| out_cm_mv | settle | ((v(outp) + v(outn))/2 - v(vcmo)) x 1000, signed, 1 ns before phi2 of the step cycle falls, the instant at which settle_ns takes the final value |

The plan makes out_cm a row of the project's own, with the sizing's allowance as its limit: the least room that the output sides of the stack leave beyond the 0.2 V swing at the worst corner, 3.3 mV on SKY130 (Sizing of the sky130 integrator, section CMFB reference), on both sides of vcmo. Neither configuration carries the row yet. The integrator has no layout, so signoff fails every row of it that is not on the pending list, and the locked pending list holds no row for out_cm. Until it does, out_cm_mv is printed at every corner and the figures below are read from the runs.

| Kit, at tt | cmfb_gap_mv | out_cm_mv, linear / exponential |
|---|---|---|
| SKY130, vbcm from a width-scaled diode (before) | -26.3 | -100.1 / -103.4 |
| SKY130, vbcm from the load's finger | -0.20 | 0.4 / 1.1 |
| SG13G2, vbcm from a width-scaled diode (before) | 31.0 | 336.1 / 381.6 |
| SG13G2, vbcm from the load's finger | 0.60 | 39.1 / 58.0 |

The figures before are from `signoff sim signoff/integrator_KIT.toml loop --corner tt --schematic` and the same with settle on the design points of the previous commit, and the figures after from the `signoff run` of both configurations on 2026-12-20, whose settle testbench reset for two whole cycles. With the one-phase reset out_cm_mv is larger (section Results). The sizing predicted a gap of -0.19 mV at tt on SKY130, against -0.20 mV in the loop testbench, and -0.03 to -0.35 mV over the corners against 0.02 to -0.45 mV. On SG13G2 the divider is 0.03, because the loads' gates hold 11 pF, so even 0.6 mV of gap moves the outputs by tens of mV.

The gap has a random part, from the threshold mismatch of the replica and of the tail-mirror finger that feeds it. The settle testbench was run at tt with 40 fixed-seed mismatch samples on the SKY130 schematic (`signoff sim signoff/integrator_sky130.toml settle --corner tt --schematic --samples 40`, 2026-12-20). out_cm_mv had a mean of -8.2 mV and a sigma of 34.8 mV in the linear configuration (-7.9 and 36.9 mV in the exponential one), from -102 to +52 mV, and 27 of the 40 samples lay outside 16.7 mV. The sizing's three sigma of 81 mV at tt is about three quarters of the 105 to 110 mV that these samples give. settle_ns of the exponential configuration stayed within 20.2 to 23.7 ns (21.3 ns without mismatch), so at tt the spread costs little settling, but a die three sigma out starts about 0.1 V from vcmo, as the whole design did before the replica, and the sizing reports it as a miss.

The fault cmfb_refresh_swap (tests/faults/cmfb_refresh_swap.patch) charges Cr to vbcm on its fb side and to vcmo on its gate side. In a run of the configuration with the out_cm row and the fault listed, signoff caught it by the row on the schematic at 78 to 267 mV against 0.4 to 9.7 mV without it (doc/signoff_runs.md), with the reset over two cycles. With the one-phase reset out_cm_mv reaches 17.9 mV at ff_cold without the fault (section Results), so the row at the sizing's allowance would now fail on the design itself. With the row, the fault waits for the locked pending list (signoff/pending, tests:fault_draw_cmfb_refresh_swap).

## Cycle testbench

The cycle testbench clocks the integrator as the converter would and checks its function: every output step must follow the loop recursion of its phase, U + Cs/Ci (X - D) in a linear cycle and g_U U + g_X (X - D) in an exponential one, for the capacitors of the design point. `weyr netlist KIT` writes it to build/KIT/benches/cycle.sp, and signoff runs it at every corner through its command, `weyr cycle KIT`, which adds the corner's header and the cells to the testbench, runs ngspice, and compares the lines that it prints with the loop model.

A conversion resets only in the phi1 of its first cycle, as its 256 cycles fill the whole conversion, and the testbenches reset the same way: rst rises and falls with phi1 (weyr/clock.py). The cycle testbench's reset cycle integrates nothing in its phi2, with the input at its centre and the DAC at its middle code, and then runs the twelve cycles below. weyr/cycle.py gives the inputs in units of delta, and the loop model chooses each code D by its quantizer, each DAC element by DWA and the chopper state by the converter's rule (a toggle in every linear cycle, held through the exponential cycles). The inputs change 2 ns into phi1 together with exp and the DAC bits. The trim stands at code 5, away from its middle code, so that its wiring shows in every step.

| Cycle | Phase | X (delta) | Chopper | D, SKY130 | D, SG13G2 | D with 9 mV, SKY130 | D with 9 mV, SG13G2 |
|---|---|---|---|---|---|---|---|
| 1 | linear | 3.1 | + | 3 | 3 | 3 | 3 |
| 2 | linear | -5.3 | - | -5 | -5 | -5 | -5 |
| 3 | linear | -2.4 | + | -3 | -3 | -2 | -2 |
| 4 | linear | 1.0 | - | 1 | 1 | 1 | 1 |
| 5 | linear | -full scale | + | -7 | -6 | -7 | -7 |
| 6 | linear | full scale | - | 7 | 6 | 7 | 7 |
| 7 | linear | -3.4 | + | -3 | -3 | -3 | -3 |
| 8 | linear | -2.1 | - | -2 | -2 | -2 | -2 |
| 9 | linear | -0.1 | + | 0 | 0 | 0 | 0 |
| 10 | exponential | -1.7 | + | -2 | -2 | -2 | -2 |
| 11 | exponential | 3.2 | + | 3 | 3 | 3 | 4 |
| 12 | exponential | full scale | + | 8 | 8 | 8 | 8 |

Both signs of full scale pass through the linear cycles, so that the two kits, whose full scales differ by delta/4, reach the exponential cycles alike and both take code 8 in the last one. No linear cycle follows an exponential one, as in a conversion. A linear cycle after an exponential one would start with 2 ns in which exp is still high in phi1, which samples part of U onto Ck.

The testbench runs four configurations, one transient each, with their own DAC bits and chopper states.

| Configuration | Input common mode | OTA input | Chopper |
|---|---|---|---|
| centred | (vrefp + vrefn)/2 | as drawn | toggling |
| common_mode | moved by the input common-mode tolerance of the sizing toward the least room: up 17.1 mV on SKY130; centred on SG13G2, whose sizing finds no room | as drawn | toggling |
| offset | (vrefp + vrefn)/2 | a 9 mV source in series with the OTA's input inp | held in its first state |
| overload | (vrefp + vrefn)/2, full scale in cycles 1 and 2 | as drawn | toggling |

For the offset configuration `weyr cycle` puts the source (voffset) between ainp and the OTA's inp inside the integrator of its copy of the cells. It is 0 V in the other two configurations. Its chopper is held so that every step carries the offset at the gain of its phase, Cs/Ci in a linear cycle and (Cs + Ck)/Cia in an exponential one, which is the offset gain that the loop model uses (third review, finding 15). A toggle's step also depends on the summing node's own capacitance, which the point only estimates. With the chopper toggling, that configuration missed the model by about 6% of delta in every linear cycle at tt while the model counted the pair's gates on the summing node, and by 1.2% to 1.5% once they were counted beyond the input chopper (weyr/model.py, doc/loop_model.md). The rest came from the summing node's 150 fF of switches and wiring, which the schematic does not hold in full. The quantizer of the loop model sees the offset build up in that configuration, so its codes are its own.

The output is read 1 ns before the end of every phi2, and the summing nodes' common mode (v(xdut.sump) + v(xdut.sumn))/2 - vcmi 1 ns before the end of every phi1 and phi2. The reset cycle is read like the others, and its phi2 leaves the summing node at the offset in the first cycle's chopper state. Each cycle is then compared with one cycle of the loop model (weyr.model.step, an ideal OTA) that starts from the output measured at the end of the cycle before. cycle_error_pct is the largest difference in percent of delta, and sum_cm_mv the largest common-mode deviation of the summing nodes outside the reset cycle. `weyr cycle` prints both once for each configuration, writes the whole comparison to cycle_table.txt in signoff's run folder, and fails on a missing, repeated or garbled line of the testbench.

The overload configuration checks the reset that follows an overloaded conversion. In cycles 1 and 2 it drives +full scale against every DAC element low (D = -8 delta), which clips U, and in cycle 3 rst is high in its phi1, with the input at its centre and the DAC at its middle code. Its transient stops as phi2 of cycle 3 rises, and the loop model, which would refuse the overload, does not run it. U is read 1 ns before rst rises (overload_u_mv) and 0.2 ns before phi2 rises (reset_u_mv). `weyr cycle` prints both after the other figures, and refuses the run when U before the reset lies below half the kit's nominal supply, because the configuration then did not overload.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| cycle_error | cycle.cycle_error_pct | at most 2% of delta | The dc_gain row's 60 dB leaves 0.5% of an exponential step at its feedback factor of about 0.2, and a step reaches 2 delta, so 1% of delta. The limit doubles that for charge injection and settling. A wiring fault moves a step by far more. |
| cycle_reset_u | cycle.reset_u_mv | within 1 mV of zero | The reset must bring U back from the clipped output of an overloaded conversion within the phi1 of the next conversion's first cycle. 1 mV is 0.9% of delta on SKY130 and 1.3% on SG13G2, inside the 2% of the cycle_error row. |
| sum_cm | cycle.sum_cm_mv | at most 17 mV | The input pair's common-mode room at ss_hot on SKY130, beyond the 25 mV saturation floor and the 0.2 V swing, which the sizing stated as the input common-mode tolerance while it placed the common modes at the five corners alone. Over the crossings of the supply and temperature range the tolerance is 2 mV, set at ss, 1.62 V, -40 C. SG13G2 has no room of its own and is held to the same figure. The row held 24 mV until the tables gave every device its own finger width. |

Both rows are the project's own, written in signoff/integrator_KIT.toml with their reasons beside them.

### Figures per corner

The SKY130 figures are from `signoff run signoff/integrator_sky130.toml -v -j 5` on 2026-12-22, on the point whose pair cascode is 1.25 um long, and the SG13G2 figures from `signoff run signoff/integrator_sg13g2.toml -v -j 3` on 2026-12-21, read from the command.log of each corner's cycle testbench. Both integrators are judged on their schematics.

SKY130, cycle_error_pct (% of delta) and sum_cm_mv (mV) of the three configurations, and U before and after the reset of the overload configuration:

| Corner | centred | common_mode | offset | sum_cm_mv, centred / common_mode / offset | overload_u_mv | reset_u_mv |
|---|---|---|---|---|---|---|
| tt | 0.54 | 0.54 | 0.76 | 27.2 / 25.0 / 26.5 | 1592 | -0.0000 |
| ss_hot | 0.55 | 0.55 | 0.52 | 22.7 / 20.6 / 22.7 | 1476 | -0.0000 |
| ff_cold | 0.44 | 0.44 | 0.56 | 26.1 / 23.9 / 26.5 | 1690 | 0.0001 |
| sf | 0.59 | 0.59 | 0.40 | 11.5 / 12.2 / 11.5 | 1626 | 0.0000 |
| fs | 0.61 | 0.61 | 1.17 | 45.4 / 43.3 / 45.5 | 1546 | 0.0000 |

SG13G2:

| Corner | centred | common_mode | offset | sum_cm_mv, centred / common_mode / offset | overload_u_mv | reset_u_mv |
|---|---|---|---|---|---|---|
| tt | 1.33 | 1.33 | 0.58 | 18.3 / 18.3 / 18.3 | 1111 | -0.0000 |
| ss_hot | 2.07 | 2.07 | 1.08 | 4.1 / 4.1 / 4.1 | 1002 | 0.0641 |
| ff_cold | 0.88 | 0.88 | 0.98 | 30.7 / 30.7 / 30.7 | 1214 | -0.0000 |
| sf | 1.28 | 1.28 | 0.59 | 19.4 / 19.4 / 19.4 | 1130 | 0.0000 |
| fs | 1.37 | 1.37 | 0.61 | 16.9 / 16.9 / 16.9 | 1091 | 0.0000 |

On SKY130, with the OTA's schematic in the integrator, every step follows the loop model within 1.17% of delta, the largest in the offset configuration at fs. With the RC-extracted OTA in its place the row fails at ff_cold and at ss_hot, by 2.48% and 2.64% of delta at most: every linear step that toggles the chopper misses by 1.5 to 2.6% of delta, and the exponential steps of the offset configuration, whose chopper holds, by 1.7 to 2.5%, as the extracted OTA's own systematic offset adds to each step, and the reset after the overload leaves U at 1.44 mV at ff_cold and 1.15 mV at ss_hot, beyond the 1 mV of cycle_reset_u (`signoff sim` of the cycle testbench at ff_cold and ss_hot on a configuration whose OTA cell is the ota_rc.spice that `weyr predict sky130` wrote for the committed point, 2026-12-22; the other corners were not run). They were larger before Ck was sampled like Cs (section Network), up to 1.3% of delta in the centred configuration and 2.4% in the offset one at ff_cold, and 1.05% before the reset lasted one phase and the reset cycle's phi2 integrated nothing of its own. The offset configuration's exponential steps carry 3 times the offset, as the model says, within the same figures.

In the overload configuration U reaches 1.48 to 1.69 V on SKY130 and 1.0 to 1.21 V on SG13G2 before the reset, and the reset leaves at most 0.0002 mV on SKY130 and 0.064 mV at ss_hot on SG13G2, within the 1 mV of the cycle_reset_u row. With the committed reset switches of the design point before (one unit of each reset role on both kits) the same configuration left 20.7 mV on SKY130 and 443 mV on SG13G2 at ss_hot, and with the fb and cmfb switches doubled on SKY130 1.08 mV (`signoff sim signoff/integrator_KIT.toml cycle --corner ss_hot --schematic` on the points between, 2026-12-21). The reset switches are now sized by `weyr size` (doc/sizing.md, section Switches). On the SKY130 point whose common modes cover the crossings of the range, the sizing leaves the summing-node switches at one unit and gives the fb switches seven for the drop rule, and with the fb switches at one unit as well (the fault reset_switches_unit) the reset leaves 0.59 mV at ss_hot, inside the row, so the fault is no longer caught and stays pending.

The summing nodes still miss sum_cm on SKY130, at 12 to 46 mV in every configuration against 17 mV, the most at fs. Before vbcm came from the load's finger they missed it at 97 to 131 mV, nearly all from the first phi1 after reset, when the outputs' common mode fell about 0.1 V below vcmo and the floating summing nodes followed it through Ci. What is left is the summing nodes' own deviation, which on the point placed at the corners alone stood 25 to 37 mV below vcmi at fs at the end of every phi1, the most in the first exponential cycle, when Ck leaves the summing node. The common_mode configuration moves the input by the tolerance, now 2 mV. The input common-mode tolerance, which the plan sets equal to the whole room, leaves nothing for that deviation, and the row stays pending.

On SG13G2 the steps now follow the model within 1.4% of delta at every corner but ss_hot, where the centred and common_mode configurations miss cycle_error at 2.07%. With the reset over two whole cycles and the switches as chosen by hand, the centred configuration missed it at every corner but ff_cold, by 588% at ss_hot. The one-phase reset, whose reset cycle integrates nothing in its phi2, took most of that: on the hand-chosen switches it gave 2.59% in the centred configuration and 88.5% in the offset one at ss_hot (`signoff sim signoff/integrator_sg13g2.toml cycle --corner ss_hot --schematic`, 2026-12-21), and the sized switches brought the offset configuration to 1.08%. The summing nodes leave vcmi by 4 to 31 mV. Both rows stay pending with the SG13G2 integrator's other rows.

A sequence centred on vcmi in place of (vrefp + vrefn)/2 was run once on each kit at tt (`signoff sim signoff/integrator_sky130.toml cycle --schematic --corner tt --at input_centre=0.54` and `signoff sim signoff/integrator_sg13g2.toml cycle --corner tt --at input_centre=0.47`, 2026-12-20). On SKY130 the summing nodes stood 0.12 V above vcmi at the end of the first cycle and 367 mV above it after nine, close to the 0.36 V between the two centres, and the steps missed the model by up to 2.6% of delta (cycle 10, the first exponential one). On SG13G2 the summing nodes, which already rise by 0.2 V after reset, stayed 51 to 113 mV above vcmi after the first cycles instead of returning to it, and the steps missed the model by up to 24.5% of delta.

The faults dac_swapped (dac and dacb swapped at the DAC switches of every Cs unit) and input_chopper_crossed (the input chopper on the other phase) are [[fault]] entries of the SKY130 configuration, and signoff catches both by cycle_error on the schematic (doc/signoff_runs.md). With dac_swapped the overload configuration does not overload, so `weyr cycle` withholds reset_u_mv and says why, and the cycle_error figures still stand. They are not planted on SG13G2, whose cycle_error row fails without them.

## Power-up

The OTA's bias closes on itself, so it also rests with no current in the tail, and on SKY130 the start-up device xbsu takes it out of that state (doc/sizing.md, section Start-up). The startup testbench holds the OTA as the integrator's reset holds it: the inputs at vcmi through 300 ohm, the outputs at vcmo through 400 ohm with cload, and cmfb at vbcm through 700 ohm, about the reset switches' on-resistance at tt. The supply, vcmi, vcmo and chop ramp from 0 V together with no initial condition, in 10 ns and in 5 us, and the reference current is a sink of 8 uA x iref_scale with 1 pF and 20 Mohm. The testbench prints bias_pct, the mean supply current over the last microsecond of the 5 us after the ramp in percent of the current at the operating point. The row startup holds it within 99 to 101% at every corner on the RC-extracted OTA, and the fault startup_removed (tests/faults/startup_removed.patch), which leaves xbsu out of the netlist and the layout, must fail it.

| Corner | operating point (uA) | bias_pct, 10 ns / 5 us ramp | within 1% from, after a 10 ns / 5 us ramp (us) | bias_pct without xbsu |
|---|---|---|---|---|
| tt | 208.7 | 100.0 / 100.0 | not measured | 5.60 |
| ss_hot | 188.5 | 100.0 / 100.0 | not measured | 5.68 |
| ff_cold | 226.4 | 100.0 / 100.0 | not measured | 5.60 |
| sf | 206.0 | 100.0 / 100.0 | not measured | 5.66 |
| fs | 211.4 | 100.0 / 100.0 | not measured | 5.63 |

The operating points and bias_pct are from `signoff run signoff/integrator_sky130.toml -v -j 5` on 2026-12-22, on the point whose pair cascode is 1.25 um long, whose faults check caught startup_removed at 5.71 to 5.84%. The column without xbsu is from a run of an earlier point, whose faults check caught it at 5.60 to 5.68%. The times to come within 1% were measured on the previous point (0.29 to 1.55 us) and not again. Without xbsu the OTA draws only the mirrors of ibias, about 12 uA.

On the previous point the same testbench was run on the OTA's schematic in scratch decks at every crossing of the five processes with 1.62, 1.8 and 1.98 V (iref_scale 0.9, 1.0 and 1.1) and -40, 27 and 85 C, and at tt and ss_hot with ramps of 100 us and 1 ms. Every one came within 1% of its operating point but three at 1.62 V and -40 C (tt, ss and sf, at 67 to 73%, 28% and 57 to 59%), where the operating point itself carried only 35 to 69 uA because the tail source had no headroom. Those crossings were not run again on the present point.

On the previous point the whole integrator was run on its schematic at tt from a supply ramp of 10 ns and of 2 us, with its clocks running from power-up, 0.2 V of differential input and the DAC at its middle code, in scratch decks that include the netlists that `weyr netlist sky130` writes. It was also run at tt from its operating point with the supply taken to 0 V for 2 us, and at ss_hot, ff_cold, sf and fs from the 10 ns ramp. In each case the two linear steps after a conversion reset about 3 us after the supply came up were 196.1 to 196.3 mV, against 196.2 to 196.3 mV from the operating point at tt, and the supply current had passed 100 uA 0.2 to 1.4 us after it. At ss_hot the integrator's supply current was still 8% below that of its supply testbench at that reset, while its steps were already right. A conversion that starts before the bias is up integrates wrong steps (-54 and -21 mV at tt), and with the OTA of the previous design point every case stayed there. Mismatch was not run with xbsu.

## Supply and temperature range

The corners meet the low supply only at 85 C (ss_hot) and the cold only at 1.98 V (ff_cold), while the tail node of the SKY130 OTA sits at vcmi plus the pair's source-gate voltage, which is largest at -40 C. On SKY130 the sizing therefore places vcmi and vcmo and checks its rooms at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff devices, each with its own corner's passives and iref_scale, and `weyr margins sky130` simulates the OTA at the same crossings (doc/sizing.md). Its smallest saturation margin over the corners and crossings is 27.3 mV (xnc1 at ss, 1.98 V, 85 C with the outputs swung by 0.2 V), against the floor of 25 mV. The row settle_low_cold of the project's own runs the settle testbench at 1.62 V and -40 C with tt, ss and ff devices and holds the step to 0.1% by the end of phi2, 46.8 ns. The integrator's schematic settles there in 8.3 to 27.2 ns, the slowest with ss devices.

So the SKY130 integrator was shown to work over 1.62 to 1.98 V and -40 to 85 C in these two ways only: every device of the OTA stays in saturation at the crossings, and the settle testbench meets phi2 at the coldest, lowest-supply crossing. The other testbenches (loop, supply, cycle, noise, offset and startup) run at the five corners alone. SG13G2 sets no range_processes, so its sizing and margins look at its corners alone.

## Results

The SKY130 figures below are from `signoff run signoff/integrator_sky130.toml -v -j 5` on 2026-12-22, on the point whose pair cascode is 1.25 um long, which places its common modes over the crossings of the supply and temperature range (section Supply and temperature range). The SG13G2 figures are from `signoff run signoff/integrator_sg13g2.toml -v -j 4` on the same day, on the design point whose network switches are sized by `weyr size` and whose testbenches reset in phi1 of the first cycle only. Both are read from build/signoff/integrator_KIT/spec/values.csv and the testbench logs. Both integrators are judged on their schematics, with the OTA's schematic inside. SG13G2 has no layout in this release, and the SKY130 integrator has none yet, so signoff holds its rows to the schematic (the items ROW/schematic) and the rows themselves stay pending. The OTA's own rows (input_noise, offset and startup) are judged on the RC-extracted OTA on SKY130.

SKY130, against limits of 60 dB, 55 deg, 45 deg, 40 ns and 250 uA (cm_phase_margin and swing_gain give the lesser of the two configurations, cmfb_gap_mv is the same in both):

| Corner | dc_gain (dB) | phase_margin, linear / exponential (deg) | cm_phase_margin (deg) | settle_ns, linear / exponential | supply_ua | swing_gain (dB) | reset_u_mv, linear / exponential | cmfb_gap_mv | out_cm_mv, linear / exponential |
|---|---|---|---|---|---|---|---|---|---|
| tt | 63.4 | 73.7 / 80.5 | 85.0 | 12.7 / 23.6 | 209.6 | 62.2 | 0.00 / 0.00 | -1.09 / -1.09 | -8.4 / -8.4 |
| ss_hot | 61.9 | 75.2 / 82.0 | 84.5 | 18.0 / 33.0 | 189.0 | 58.7 | 0.00 / 0.00 | -0.93 / -0.93 | -1.2 / -1.0 |
| ff_cold | 64.4 | 73.1 / 80.0 | 85.4 | 8.9 / 17.2 | 227.5 | 63.9 | 0.00 / 0.00 | -1.23 / -1.23 | -17.8 / -17.9 |
| sf | 62.7 | 74.8 / 81.3 | 85.2 | 13.3 / 24.3 | 206.6 | 61.7 | 0.00 / 0.00 | -0.89 / -0.89 | -16.2 / -16.3 |
| fs | 64.1 | 72.0 / 79.3 | 84.7 | 11.3 / 22.8 | 212.4 | 62.2 | 0.00 / 0.00 | -1.26 / -1.26 | 5.6 / 5.7 |

Every row is met on the SKY130 schematic, cycle_reset_u among them (section Cycle testbench). The pair and the loads run at 0.15 and 0.23 V of drain-source voltage and the loads are 1 um long, so that the stack fits 1.62 V at -40 C, and the pair cascode is 1.25 um long, because its gm ro multiplies the pair's short ro and sets the gain (doc/sizing.md). The gain has 1.9 dB of margin at ss_hot, the settle row 7.0 ns at ss_hot in the exponential configuration, which the split Ci makes the slowest, the phase margin 17.0 deg at fs and the supply row 22.5 uA at ff_cold. The outputs' common mode at the end of the step cycle lies 1.0 to 17.9 mV from vcmo, above the sizing's allowance of 3.3 mV at ss_hot. out_cm has no row yet (section Output common mode).

The integrator has no layout yet, so the row dc_gain_rc of the project's own holds the same gain with the RC-extracted OTA inside the integrator's schematic (bench loop_rc, section Testbenches). It gives 62.83, 61.27, 63.79, 61.98 and 63.65 dB at tt, ss_hot, ff_cold, sf and fs, both configurations alike within 0.001 dB, so the extraction takes 0.49 to 0.72 dB off the gain of the OTA's schematic.

SG13G2, against the same limits:

| Corner | dc_gain (dB) | phase_margin, linear / exponential (deg) | cm_phase_margin (deg) | settle_ns, linear / exponential | supply_ua | swing_gain (dB) | reset_u_mv, linear / exponential | cmfb_gap_mv | out_cm_mv, linear / exponential |
|---|---|---|---|---|---|---|---|---|---|
| tt | 51.0 | 84.2 / 87.5 | 109.6 | 54.0 / 98.5 | 209.3 | 44.2 | -0.00 / 0.00 | 0.60 / 0.60 | 40.3 / 52.4 |
| ss_hot | 48.6 | 85.9 / 90.3 | 109.6 | 29.6 / 48.2 | 188.0 | 38.5 | -0.00 / -0.00 | 0.14 / 0.14 | 5.2 / 7.0 |
| ff_cold | 53.7 | 83.0 / 86.3 | 110.4 | 20.7 / 32.7 | 228.9 | 52.4 | 0.00 / 0.00 | 0.89 / 0.89 | 67.6 / 89.0 |
| sf | 51.2 | 84.2 / 87.5 | 108.9 | 28.7 / 61.5 | 200.7 | 47.9 | -0.00 / 0.00 | 0.72 / 0.72 | 43.1 / 56.6 |
| fs | 50.8 | 84.2 / 87.5 | 110.4 | 82.0 / 128.5 | 217.4 | 40.7 | 0.00 / 0.00 | 0.51 / 0.51 | 36.6 / 47.7 |

On SG13G2 the phase margins, the supply current and cycle_reset_u are met, and the gain misses by 6 to 11 dB as the sizing predicts (doc/sizing.md). The settle row now misses most at fs (128.5 ns) and least at ff_cold, and at ss_hot it settles in 48.2 ns against 272.9 ns with two cycles of reset and the switches chosen by hand. A copy of the point with the hand-chosen switches and the one-phase reset gave 76.3, 114.3 and 106.2 ns at tt, fs and ss_hot (`signoff sim signoff/integrator_sg13g2.toml settle --corner tt,fs,ss_hot --schematic`, 2026-12-21), so the one-phase reset slowed tt and fs and the sized switches mended ss_hot. The loads' gates hold 11 pF against 0.2 pF of Cc and Cr, so the 0.1 to 0.9 mV of gap still moves the outputs by tens of mV, and at 1.08 V the outputs have only a few tens of mV of saturated swing (doc/sizing.md). The settle row, the tail fault and the gain stay pending.

For one settle transient at ss_hot, the RC-extracted OTA that `weyr predict sky130` wrote for the committed point was put in place of the OTA's schematic in the SKY130 integrator (`signoff sim` of the settle testbench with `--schematic --corner ss_hot` on a configuration whose OTA cell is that netlist, 2026-12-22). It settled in 36.1 ns against 33.0 ns for the schematic, 3.1 ns of the 7.0 ns margin, and out_cm_mv was -2.6 and -2.4 mV. At 1.62 V and -40 C the same configuration settled in 29.7 ns with ss devices against 27.2 ns for the schematic, and in 24.0 and 19.8 ns with tt and ff devices.

## Loop probe and settling

The loop gain of the loop testbench was compared once with the time constant of the settle testbench, at tt on the SKY130 schematic, from the loop and settle testbenches of a signoff run of an earlier design point (2026-12-21), before the common modes were placed over the crossings of the range; it was not repeated on the present point. The time constant was fitted as a straight line through the logarithm of the settling error, over the samples between 1 mV and 40 mV of error. The loop gain gives the closed-loop time constant through its unity-gain frequency f_u and phase margin: a loop of two poles with that margin has its second pole at 2 pi f_u tan(PM), and its closed-loop poles follow from the two.

| Configuration at tt | f_u, phase margin | 1/(2 pi f_u) | closed-loop pole of two poles | fitted from the settle transient |
|---|---|---|---|---|
| exponential | 36.4 MHz, 78.7 deg | 4.38 ns | 3.17 ns | 3.25 ns (24 samples, 9.8 to 21.3 ns after the edge) |
| linear | 58.5 MHz, 70.6 deg | 2.72 ns | a complex pair, envelope 1.92 ns | 1.00 ns (8 samples, 6.8 to 10.3 ns after the edge) |

In the exponential configuration, which sets the settle row, the two methods agree within 3%. In the linear configuration the step is mostly slewing, the error passes from 40 mV to 1 mV in 3.5 ns, and the 8 samples of the 500 ps time step give a time constant half the envelope of the complex pole pair. That configuration settles in 10 to 19 ns at every corner and was not fitted further.
