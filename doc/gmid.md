# gm/ID tables

The sizing reads its device data from gm/ID tables, one for each kit and corner of the locked specification. `weyr tables sky130 sg13g2` (or `make tables`) writes them to build/KIT/gmid/CORNER.npz, together with design charts of every table device at the typical corner (build/KIT/gmid/tt_DEVICE.png), each over about five of the device's own lengths. Each table comes from one ngspice process, which loads the models once and sweeps every table device of the kit at every one of its lengths in one deck. spicelib reads the raw files, and the runs of both kits are shared over the cores.

## Grid

| | SKY130 | SG13G2 |
|---|---|---|
| Devices | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | sg13_lv_nmos, sg13_lv_pmos |
| Models | libs.tech/combined/sky130.lib.spice, section of the corner's process | libs.tech/ngspice/models/cornerMOSlv.lib, section mos_PROCESS |
| W | 5 um, one finger | 5 um, one finger |
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um, pfet_01v8_lvt from 0.35 um | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 10 um |
| VGS | 0 to the corner's vdd in 25 mV steps | the same |
| VDS | 0 to the corner's vdd in 50 mV steps | the same |
| VSB | 0, 0.2, 0.4, 0.6 V | 0, 0.15, 0.3, 0.45 V |
| Noise | noise analyses at every VGS and VSB, VDS every 0.45 V and at vdd | the model's noise outputs at every point |

Every device is swept on the common lengths of its kit unless the kit's `Grid` gives it a list of its own in `device_lengths`. The SKY130 pfet_01v8_lvt needs one, because the kit's model file (libs.tech/combined/continuous/models_fet.spice) has no bin for it below L = 0.35 um, and ngspice stops the whole deck on a length without a bin. The nfet_01v8_lvt bins cover 0.15 to 20.2 um like those of the regular devices, so it keeps the common list, and 8 um lies inside every device's bins. At W = 5 um every length of the grid finds a bin.

The lvt devices are tabulated because they cannot borrow the regular devices' data. At tt, gm/ID = 12 and L = 1.5 um, pfet_01v8_lvt has three times the gds per unit of current of pfet_01v8 (four times at 0.35 um), and nfet_01v8_lvt at 1 um has 1.3 times that of nfet_01v8.

Voltages are magnitudes, and a PMOS device is swept with every terminal voltage negated. The sweeps stop at the last grid point that does not pass the corner's vdd, so the SKY130 ss_hot table ends at 1.6 V and ff_cold at 1.975 V (VGS) and 1.95 V (VDS). The temperature is the corner's.

## Contents

Every quantity is an array over (L, VSB, VDS, VGS), stored as float32, with L on the device's own length axis. The noise arrays use the axis noise_vds in place of vds. The file also records the format, the kit, corner, process, temperature, vdd, model library and section, the width, the noise source and the grid's common lengths (length).

| Key | Quantity | Unit |
|---|---|---|
| DEVICE.length | the device's length axis | um |
| DEVICE.id | drain current | A |
| DEVICE.gm, .gds, .gmb | transconductances and output conductance | S |
| DEVICE.cgg | gate capacitance, intrinsic and overlaps | F |
| DEVICE.cgs, .cgd | gate-source and gate-drain capacitance, each with its overlap | F |
| DEVICE.cdd | drain capacitance: intrinsic, gate-drain overlap and drain junction | F |
| DEVICE.vth, .vdsat | threshold and saturation voltage of the model | V |
| DEVICE.sth | white drain current noise | A^2/Hz |
| DEVICE.sfl | flicker drain current noise at 1 Hz | A^2/Hz |
| DEVICE.ef | flicker exponent, so that the flicker noise is sfl / f^ef | |

The capacitances are built from the model's operating-point outputs. BSIM4 (SKY130) reports only the intrinsic part, so cgso, cgdo, cgbo and capbd are added, and PSP (SG13G2) needs cgsol, cgdol and cjd. gm, gds and gmb are the model's own. The source and drain resistances of the SKY130 devices make the terminal transconductance a little lower than the model's gm, which the tests allow for.

BSIM4 has no noise outputs at the operating point, so every SKY130 bias of the noise grid gets an ngspice noise analysis at 1 Hz and 1 MHz. The drains of all devices feed one output through current-controlled sources of 1 ohm, and ngspice's contributions of each device separate its flicker part (1overf) from the rest. sth is the rest at 1 MHz, and ef follows from the flicker part at the two frequencies. These analyses take most of the build time, which is why they are run on every ninth VDS point only. PSP reports its white (sid) and flicker (sfl) drain noise at every operating point, so the SG13G2 tables take them from the DC sweep. The kit's PSP models leave the flicker exponent at its default of 1.

## Lookups

`weyr.gmid.load(kit, corner)` reads a table and returns a `Table`.

| Call | Returns |
|---|---|
| `Table.at(device, length, vgs, vds, vsb)` | the device at those voltages, as a `Bias` |
| `Table.at_gm_id(device, length, gm_id, vds, vsb)` | the device at that gm/ID, as a `Bias` |
| `Table.along_vgs(device, length, vds, vsb)` | a `Bias` at every VGS point of the grid |
| `Table.curves(device, length, vds, vsb)` | every quantity over the VGS grid |

A `Bias` holds gm/ID, the current density id_w (A/um), gm_w, gds_w and gmb_w, the intrinsic gain gm/gds, fT = gm / (2 pi cgg), the capacitances per um of width, vth, vdsat and the noise densities per um. `input_noise(width, frequency)` gives the input-referred noise voltage of a device of that width.

Between grid points the quantities are interpolated linearly in log L on the device's own axis, in VSB and in VDS, and by PCHIP along VGS. Current, conductances and noise are interpolated on a log scale. A length, voltage or gm/ID outside the grid is an error that names the value and the range. The gm/ID of the SKY130 pfet_01v8 has a second plateau near 15 to 17 S/A, over which the current density changes by two decades (see tt_pfet_01v8.png), so one gm/ID can be met at several gate voltages. `at_gm_id` then takes the highest of them.

`Table.lengths[device]` is the length axis of a device. `Table.axes` holds the voltage axes and, under length, the common lengths of the grid, which a device with its own list does not use.

`load` refuses a table whose format, kit, corner, axes, shapes or values are wrong. The format is 2 since the length axis became per device, and a table of format 1 is refused with a request to run weyr tables. `load` also checks that every device's drain current at full bias falls along its length axis, so that a table with two length columns exchanged is refused.

## Checks

tests/test_tables.py builds small tables (three lengths, VGS in 50 mV and VDS in 0.3 V steps, two VSB values) at tt on both kits through the same code and compares one grid point of every table device with a separate one-device deck. In the SKY130 table pfet_01v8_lvt has lengths of its own (0.4, 0.75 and 1.5 um against 0.35, 0.5 and 1 um). The model's gm and gds at the operating point must agree within 1%, Cgg with the gate current of an ac analysis at 1 MHz within 1%, the drain noise at 1 MHz with a noise analysis within 2%, and gm with the ac drain current within 2%. The SG13G2 noise, which comes from the model's outputs, is thereby compared with a noise analysis. The tests also cover a lookup just inside and just outside each edge of the grid, of a device's own lengths and of the gm/ID range, a lookup between VGS points, two length columns exchanged, an lvt length axis out of order, missing or of the wrong size, a table of format 1 (tests/cases/gmid_format1.npz), a grid whose device lengths are wrong or have no model bin, and a missing, garbled or foreign table.

## Build time

The five SKY130 tables and their four charts were built in 340 s of wall time by `taskset -c 4,5 weyr tables sky130 --build /tmp/h6build`, limited to two of the machine's eight cores. The same command took 159 s before the lvt devices were added, and the deck has 49 devices in place of 26. The SKY130 time goes mainly to the noise analyses, whose cost grows with the number of devices. The five SG13G2 tables and two charts took 30 s by `taskset -c 4,5 weyr tables sg13g2 --build /tmp/h6build`. The ten tables take 141 MB.
