# Sign-off runs

## Run time

A whole run of the SKY130 configuration on this machine, with Magic's extraction of the OTA in RC and every testbench on the extracted netlist, took 2 min 8 s of wall time when limited to two cores:

```
taskset -c 0,1 signoff run signoff/integrator_sky130.toml -v
```

Without the limit (8 cores) the same run took 40 s. The spec check takes most of it (127 s on two cores), and most of that is the 40 offset samples and the five noise corners. The SG13G2 configuration had nothing built yet then and finished in under a second. The whole of `.ci/run` on a fresh clone with an empty HOME, limited to two cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), took 11 min 32 s once the gm/ID tables were added. The tables took 143 s of it, the tests 124 s and the spec check of the SKY130 configuration 214 s. With the loop model, the sizing of both kits, the SG13G2 OTA and the low-threshold devices in the SKY130 tables, the same run took 23 min on 2026-12-20 (commit 63174f9): the loop model 65 s, the tables 365 s and the tests 298 s. With the integrators of both kits and their testbenches it took 31.7 min on 2026-12-20 (commit 9068cfd): the loop model 56 s, the tables 380 s, the tests 347 s, the spec check 307 s and the tail fault 64 s of the SKY130 configuration, and the spec check 249 s and the faults 196 s of the SG13G2 configuration.

## Integrator testbenches

One settle transient of the SKY130 integrator at ss_hot, exponential configuration, 500 ps of longest time step, was timed on one otherwise idle core on 2026-12-20. It took 15.1 s on the schematic and 65.7 s with the RC-extracted OTA (5979 resistors, from `signoff run signoff/integrator_sky130.toml`) in place of the OTA's schematic. The extracted run settled in 41.2 ns against 37.2 ns. A longest step of 50 ps in place of 500 ps moved settle_ns by 0.43 ns and took 2.7 times as long, so the testbench keeps 500 ps.

With the OTA extracted, a settle transient costs about 4.3 times its schematic run. The extracted integrator adds the wiring of the capacitor array and the switches, which is taken here as doubling it again, so about 130 s per transient. The settle testbench runs two transients at each of five corners, and the tail fault runs the settle testbench again on its faulted copy, so settling alone would take about 45 min of one core, 23 min on two, on top of the extraction of the integrator and of the fault's copy (2 to 3 min each by signoff's own figure for 256 MIM units). That does not fit beside the present CI run (below) within 60 minutes. Before the integrator's layout lands, the testbench lengths must come down where the plan leaves them free, for example one cycle of reset in place of two and a longer time step outside the settling window, and the budget must be measured again on the extracted integrator.

The SG13G2 testbenches use PSP, whose operating point took 20 s by source stepping before the testbenches gave it a first guess (a .nodeset of the outputs, summing nodes and OTA inputs), and 1.9 s after. The loop testbench of SG13G2 then took 106 s of CPU over five corners on the schematic.

## Results of the sized OTAs

`signoff run signoff/integrator_sky130.toml -v` and `signoff run signoff/integrator_sg13g2.toml -v` on the points that `weyr size` wrote (design/KIT/point.toml), run on eight cores on 2026-12-20 (137 s and 178 s). The integrator's rows are in doc/integrator.md.

| Check or row | SKY130 (extracted) | SG13G2 (schematic) |
|---|---|---|
| drc, lvs, pex of ota | pass | no layout in this release |
| rebuilt (committed point equals the one built) | pass | pass |
| area of ota | 13892 um^2 (12236 um^2 with the CMFB reference from the load's finger) | |
| input_noise at 1 MHz, worst corner | 9.39 nV/rtHz at ss_hot (limit 15) | 7.69 nV/rtHz at ss_hot |
| offset, 40 samples at tt, mean +- 3 sigma | -2.10 to 3.99 mV (limit +-9 mV) | -2.96 to 2.86 mV |
| fault gmid_wrong_length (`make predict KIT=sg13g2` then; since 2026-12-22 tests/test_predict.py against the loop testbench, doc/sizing.md) | caught at every corner | caught |
| fault tail_half_width (settle row) | caught, 101 ns at ss_hot | not run, as the settle row fails without it |

The SKY130 OTA grew with the tail of 52 fingers and the pair-side cascode of 32 fingers of 10/1.5 um that the sizing chose once Cr and the fb-side switches were counted in the load of phi2.

## Results of the hand-sized OTA

From the two-core run above, on the hand-sized point that design/sky130/point.toml held before `weyr size` replaced it.

| Check or row | Result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 25 devices and 11 ports match (the shorted dummies are dropped) |
| pex | RC extraction, 807 fF of wiring capacitance |
| area of ota | 5425 um^2 (56.0 x 96.9 um) |
| input_noise at 1 MHz | 7.79 nV/rtHz at tt, 9.56 at ss_hot, 6.07 at ff_cold, 7.79 at sf, 7.80 at fs (limit 15) |
| offset, 40 samples at tt | mean +- 3 sigma from -2.16 to 3.56 mV, sigma 0.95 mV (limit +-9 mV) |

The extracted OTA has a systematic offset of 0.59 mV with no mismatch (`signoff sim signoff/integrator_sky130.toml offset --corner tt --samples 0`), against 0.00 mV on the schematic. It comes from the layout and moves the mean of the 40 samples; its source in the layout has not been traced yet. In the converter the choppers remove it.

The schematic figures of the hand point are in doc/hand_sizing.md.

## Cycle testbench

The cycle testbench runs three configurations of thirteen cycles in one transient of 1.27 us. On the schematics of 2026-12-20 (`signoff sim ... cycle -j 5`) the five corners took 5 min 52 s of CPU on SKY130, about 70 s a corner, and 10 min 58 s on SG13G2, whose PSP models take about twice as long. The two faults of the cycle_error row (dac_swapped, input_chopper_crossed) run it again on SKY130, and with the tail fault the faults check took 166 s on eight cores. The whole `signoff run` took 4 min 47 s on SKY130 and 3 min 55 s on SG13G2 on eight cores. The faults are not planted on SG13G2, where the row fails without them and they would add about 22 min of CPU to CI to show nothing.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit 3fff76a, which adds the cycle testbench, took 36 min 20 s on 2026-12-20: the loop model 66 s, the tables 346 s, the tests 326 s, the spec check 345 s and the faults 284 s of the SKY130 configuration, and the spec check 451 s and the faults 135 s of the SG13G2 configuration. Both configurations ended SIGNOFF OPEN with every open item on the pending list.

## CMFB reference from the load's finger

`signoff run signoff/integrator_sky130.toml -v` and `signoff run signoff/integrator_sg13g2.toml -v` on eight cores on 2026-12-20, on the design points whose vbcm comes from a replica of the load's own finger, with tables of a width axis. The SKY130 configuration of that run still carried the out_cm row (limit +-16 mV) and the fault cmfb_refresh_swap, which the committed configuration leaves out because the locked pending list holds no row for out_cm (doc/integrator.md). The run ended SIGNOFF FAIL for that reason alone: the row out_cm failed as a row of an integrator without layout, while out_cm/schematic passed at every corner (-5.9 to 9.7 mV). The fault was caught by spec:out_cm/schematic at 78.5 to 267.2 mV. The drc, lvs and pex checks of the OTA passed (27 devices and 11 ports, 1365 fF and 8114 resistors of wiring, 12236 um^2), and the three other faults were caught as before. The SG13G2 configuration ended SIGNOFF OPEN.

The settle testbench at ss_hot with the RC-extracted OTA of that run in place of the OTA's schematic settled in 33.1 ns, against 31.5 ns on the schematic. The 40-sample settle run at tt (doc/integrator.md) took about 5 min on four cores.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit 2c32577, which adds the CMFB reference from the load's finger and the width axis of the tables, took 51 min 33 s on 2026-12-20: the loop model 50 s, the tables 742 s, the tests 504 s, the spec check 500 s and the faults 329 s of the SKY130 configuration, and the spec check 529 s and the faults 114 s of the SG13G2 configuration. Both configurations ended SIGNOFF OPEN with every open item on the pending list. The tables grew from 346 s with the width axis, whose SKY130 deck holds 98 devices in place of 49, and 8.5 min of the 60-minute budget are left. The extracted integrator and its layout fault, which the settle testbench's budget above already did not fit beside the CI run, will not fit beside this one without shorter testbenches or cheaper tables.

## One-phase reset and sized switches

`signoff run signoff/integrator_sky130.toml -v -j 4` and `signoff run signoff/integrator_sg13g2.toml -v -j 4`, run side by side on four cores each on 2026-12-21, on the design points whose network switches `weyr size` sized and whose testbenches reset in phi1 of the first cycle only. The spec check took 308 s on SKY130 and 385 s on SG13G2. The SKY130 faults check of that run failed: with the cycle testbench's overload check then written as an error, `weyr cycle` exited without figures when dac_swapped or input_chopper_crossed kept U from clipping (-222 mV and -1729 mV before the reset), so cycle_error gave no value. The command now withholds only reset_u_mv in that case and takes a clip of either sign. The faults check run again on that code (`signoff run signoff/integrator_sky130.toml --only faults -j 4`, 781 s on four cores beside the test suite) caught all three: tail_half_width by settling at 55.7 to 97.6 ns, input_chopper_crossed by cycle_error at 3736% to 5070% of delta and dac_swapped at 2714% to 2907%.

The fault reset_switches_unit puts the summing-node and fb reset switches back at one unit each. A `signoff sim signoff/integrator_sky130.toml cycle --schematic` on a copy with the patch applied gave reset_u_mv of 20.8 mV at ss_hot against 1 mV and at most 0.011 mV at the other corners, so the cycle_reset_u row catches it at ss_hot.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit 3558516, which adds the one-phase reset, the overload configuration and the sized switches, took 51 min 4 s on 2026-12-21: the loop model 53 s, the tables 729 s, the tests 510 s, the spec check 433 s and the faults 481 s of the SKY130 configuration (four faults, reset_switches_unit among them, all caught), and the spec check 438 s and the faults 79 s of the SG13G2 configuration. Both configurations ended SIGNOFF OPEN with every open item on the pending list. The one-cycle settle testbench saved more than the overload configuration and the new fault cost.

## Start-up device

`signoff run signoff/integrator_sky130.toml -v -j 6` on 2026-12-21, on the design point whose OTA has the start-up device xbsu, took 5 min 55 s on six cores and ended SIGNOFF OPEN with every open item on the pending list. The OTA's drc, lvs and pex passed with 28 devices and 11 ports, 1401 fF and 8271 resistors of wiring, and an area of 12514 um^2 against 12236 um^2 before. input_noise was 9.26 nV/rtHz at ss_hot, and the 40 offset samples at tt gave a mean +- 3 sigma of -2.95 to 3.60 mV, which moved with the extracted layout. Every integrator row that was met on the schematic was met again, and the figures of the previous run moved only at ff_cold and by one printed digit (supply_current 237.8 to 237.7 uA, out_cm_mv 4.2 to 4.3 mV). The five faults were caught, startup_removed by spec:startup at 5.60 to 5.68%.

The startup testbench runs two transients of 5 and 10 us on the RC-extracted OTA at each corner, 38 s of one core at ss_hot. Before the mend, when the bias stayed dead, the five corners took 212 s of CPU. KLU is left out of the testbench, because on the RC-extracted OTA it stopped with a time step too small 15 ns into the 10 ns ramp.

The device was chosen over two others. A regular nfet_01v8 of 10/0.15 um made the loop testbench's operating point at fs with the output at -0.3 V fail under signoff's ngspice settings (every stepping method and the transient op), while 10/0.5 um converged at every corner and configuration. That device brought the OTA's schematic up at the five corners, but at the crossings of their processes with 1.62 to 1.98 V and -40 to 85 C it left the bias part way up at ss, 1.8 V, -40 C (17 to 18% of the operating point's current) and at sf, 1.8 V, -40 C (63 to 79%), because its source sits at vbcm and its threshold at -40 C would not let it lift vbcm to the replica's gate. The low-threshold nfet_01v8_lvt of 5/0.5 um in the point converges in the loop testbench at every corner and brings the schematic within 1% of its operating point at every crossing but three at 1.62 V and -40 C, whose operating points carry only 35 to 69 uA (doc/integrator.md, section Power-up).

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit c7ec3a4, which adds the start-up device, its testbench and its fault, took 34 min 37 s on 2026-12-21: the loop model 20 s, the tests 358 s, the spec check 343 s and the faults 343 s of the SKY130 configuration (five faults, startup_removed among them, all caught), and the spec check 301 s and the faults 55 s of the SG13G2 configuration. Both configurations ended SIGNOFF OPEN with every open item on the pending list. The same command took 51 min 4 s at commit 3558516 with less to run, so the two runs do not give the cost of the startup testbench by difference.

## Supply and temperature range

The settle testbench at 1.62 V and -40 C on the integrator's schematic, before the mend (`signoff sim signoff/integrator_sky130.toml settle --corner C --schematic --at vdd=1.62 --at temp=-40` at tt, ss_hot and ff_cold, 2026-12-21), settled in 63.4 ns at tt, 95.8 ns with ss devices and 41.8 ns with ff devices against the 46.8 ns of phi2. The row settle_low_cold was added with it and listed in signoff/pending.

Placed over the crossings of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff devices, the sizing's rooms of the point of that day were 73 mV short at ff, 1.62 V, 85 C. Scratch sizings of design/system.toml gave -43 mV with the pair at 0.15 V, -13 mV with the loads 1.5 um long at 0.27 V, and 16 mV with the loads 1 um long, the tail 10 um wide, the pair cascode 1 um long at a gm/ID of 13 and the chopper budgets of 300 and 180 ohm. `weyr margins sky130` on that last point then missed the floor by 52 mV at ff, 85 C with the outputs swung, at the pair cascode, because the pcas diode left the pair 0.21 V where 0.15 V was asked, and the load cascode missed it at ss, 85 C for the same reason on the load side. The rooms now take the drain-source voltages that diodes given whole set at each condition. The committed point has the pcas diode 1.1 um long, the ncas diode 3 um long, the tail 0.5 um long and both cascodes at a gm/ID of 13, and its least room is 2 mV in the sizing. `weyr margins sky130` gives a least saturation margin of 27.4 mV over the corners and crossings (xnc1, ss, 1.98 V, 85 C, outputs swung by 0.2 V).

At the crossings the margins deck's operating point did not always converge: with the outputs swung, and at 1.62 V and -40 C once with them at vcmo, gmin and source stepping failed, and ngspice's transient op then left the fixture's 1e12 H inductors open and the pair off, which the deck's op check reported. The deck now sets a nodeset at vcmi and vcmo and sweeps the swing from zero (`dc vswp`), and a test compares the swept values with a plain op at tt, where that converges. On the new point the loop testbench's swing_gain configurations (differential output +-0.3 V) failed to converge at fs, which voided the whole fs run. Its nodeset now follows the differential target.

`signoff run signoff/integrator_sky130.toml -v -j 5` and `signoff run signoff/integrator_sg13g2.toml -v -j 3`, side by side on 2026-12-21 on the committed point, gave every SKY130 row within its limit on the schematic or the extracted OTA (dc_gain 60.3 dB at ss_hot, settling 35.0 ns at ss_hot, supply 227.5 uA at ff_cold, input_noise 14.48 nV/rtHz at ss_hot, offset 3 sigma of 40 samples -2.30 to 4.38 mV, cycle_error 1.14% at fs, startup 99.9998 to 100%, settle_low_cold 28.3 ns with ss devices), with sum_cm still missed (44.6 mV at fs). The OTA's drc, lvs and pex passed with 28 devices and 11 ports, 1179 fF and 7565 resistors of wiring. That run ended SIGNOFF FAIL because the patches of tail_half_width and reset_switches_unit no longer applied to the new point. With the patches written for it, `signoff run signoff/integrator_sky130.toml --only faults -v -j 7` (1320 s) caught tail_half_width by settling at 66.1 ns, startup_removed by startup at 5.72 to 5.91%, and dac_swapped and input_chopper_crossed by cycle_error, and did not catch reset_switches_unit: with the fb reset switches at one unit the reset leaves 0.63 mV at ss_hot, within the 1 mV of cycle_reset_u, so the fault stays pending. The SG13G2 run ended SIGNOFF OPEN with the figures of the previous run to every printed digit.

## Gain after extraction

The row dc_gain_rc runs the loop testbench through `weyr loop sky130`, with the RC-extracted OTA that signoff hands a command bench of cell ota inside the integrator's schematic. One corner of it took 61 s on two cores at ss_hot (`signoff sim` of a configuration with the loop_rc bench, 2026-12-22).

`signoff run signoff/integrator_sky130.toml -v -j 5` on 2026-12-22, on the point whose pair cascode is 1.25 um long and whose pcas diode is 1.13 um long, took 7 min 54 s on five cores: the spec check 282 s and the faults 192 s. The OTA's drc, lvs and pex passed with 28 devices and 11 ports, 1344 fF and 8227 resistors of wiring, and an area of 12405 um^2. dc_gain_rc gave 61.27 dB at ss_hot, and the rows on the schematic gave dc_gain 61.9 dB at ss_hot, phase_margin 72.0 deg at fs, settling 33.0 ns at ss_hot, supply 227.5 uA at ff_cold, cycle_error 1.17% of delta at fs, settle_low_cold 27.2 ns with ss devices, and on the extracted OTA input_noise 14.44 nV/rtHz at ss_hot and 3 sigma of offset of 40 samples -3.48 to 5.25 mV, with sum_cm still missed (45.5 mV at fs). The faults check caught tail_half_width (64.6 ns), startup_removed (5.71 to 5.84%), dac_swapped and input_chopper_crossed, and not reset_switches_unit (0.59 mV at ss_hot). The run ended SIGNOFF FAIL only because build/sky130/point.toml had not been written for the rebuilt check (`make rebuilt`), which `make check` writes.
