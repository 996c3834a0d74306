# gm/ID tables

The sizing reads its device data from gm/ID tables, one for each kit and corner of the locked specification. `weyr tables sky130 sg13g2` (or `make tables`) writes them to build/KIT/gmid/CORNER.npz, together with design charts of every table device at the typical corner (build/KIT/gmid/tt_DEVICE.png). Each chart is drawn at the widest finger of the device's width axis, which its title names, over about five of the device's own lengths. Each table comes from one ngspice process, which loads the models once and sweeps every table device of the kit at every one of its widths and lengths in one deck. spicelib reads the raw files, and the runs of both kits are shared over the cores.

## Grid

| | SKY130 | SG13G2 |
|---|---|---|
| Devices | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | sg13_lv_nmos, sg13_lv_pmos |
| Models | libs.tech/combined/sky130.lib.spice, section of the corner's process | libs.tech/ngspice/models/cornerMOSlv.lib, section mos_PROCESS |
| W (one finger) | nfet_01v8 0.55, 1.26 and 10 um, pfet_01v8 8 and 10 um, pfet_01v8_lvt 1.3 and 10 um, nfet_01v8_lvt 5 um | 5 um, which stands for every width |
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um, pfet_01v8_lvt from 0.35 um | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 10 um |
| VGS | 0 to the corner's vdd in 25 mV steps | the same |
| VDS | 0 to the corner's vdd in 50 mV steps | the same |
| VSB | 0, 0.2, 0.4, 0.6 V | 0, 0.15, 0.3, 0.45 V |
| Noise | noise analyses at every VGS and VSB, VDS every 0.45 V and at vdd | the model's noise outputs at every point |

The SKY130 models are binned in W as well as in L, and the parameters of a bin vary with W inside it, so the threshold depends on the finger width. A table of one width (5 um) put a width-scaled replica 22 to 34 mV away from the load gate it should match, and a narrow cascode diode about 50 mV low. Every SKY130 device is therefore held at the few finger widths that the design draws, as a width axis of its own. At tt, with VDS = 0.6 V and VSB = 0.3 V, the threshold of pfet_01v8_lvt at L = 1.5 um is 485 mV at W = 1.3 um and 550 mV at 10 um. The SG13G2 PSP models are not binned and scale with W physically, so the kit sets `any_width`, and its single width of 5 um stands for every width.

Every device is swept on the common widths and lengths of its kit unless the kit's `Grid` gives it a list of its own in `device_widths` or `device_lengths`. The SKY130 pfet_01v8_lvt needs its own lengths, because the kit's model file (libs.tech/combined/continuous/models_fet.spice) has no bin for it below L = 0.35 um, and ngspice stops the whole deck on a combination without a bin. The W bins of all four devices run from 0.42 to 1010 um at every L bin, and the nfet_01v8_lvt L bins cover 0.15 to 20.2 um like those of the regular devices, so every (W, L) of the grid finds a bin and no device needs lengths of its own at one of its widths.

The lvt devices are tabulated because they cannot borrow the regular devices' data. At tt, gm/ID = 12, L = 1.5 um and W = 5 um, pfet_01v8_lvt has three times the gds per unit of current of pfet_01v8 (four times at 0.35 um), and nfet_01v8_lvt at 1 um has 1.3 times that of nfet_01v8.

Voltages are magnitudes, and a PMOS device is swept with every terminal voltage negated. The sweeps stop at the last grid point that does not pass the corner's vdd, so the SKY130 ss_hot table ends at 1.6 V and ff_cold at 1.975 V (VGS) and 1.95 V (VDS). The temperature is the corner's.

## Contents

Every quantity is an array over (W, L, VSB, VDS, VGS), stored as float32, with W and L on the device's own axes. Each width column holds one finger of that width as simulated, not scaled to a unit width. The noise arrays use the axis noise_vds in place of vds. The file also records the format, the kit, corner, process, temperature, vdd, model library and section, the noise source, whether one width stands for every width (any_width) and the grid's common widths (width) and lengths (length).

| Key | Quantity | Unit |
|---|---|---|
| DEVICE.width | the device's finger width axis | um |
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

BSIM4 has no noise outputs at the operating point, so every SKY130 bias of the noise grid gets an ngspice noise analysis at 1 Hz and 1 MHz. The drains of all devices feed one output through current-controlled sources of 1 ohm, and ngspice's contributions of each device separate its flicker part (1overf) from the rest. sth is the rest at 1 MHz, and ef follows from the flicker part at the two frequencies. These analyses take most of the build time, which is why they are run on every ninth VDS point only. The SKY130 tables of the crossings of the supply and temperature range (range_tt_cold, range_tt_hot, range_ss_cold, range_ss_hot and range_ff_hot, swept up to 1.98 V) serve only the sizing's rooms, which read no noise, so they run the DC sweep alone, record the noise source as none and hold no noise arrays. A noise lookup in such a table gives NaN, and drain_noise and input_noise refuse it. PSP reports its white (sid) and flicker (sfl) drain noise at every operating point, so the SG13G2 tables take them from the DC sweep. The kit's PSP models leave the flicker exponent at its default of 1.

## Lookups

`weyr.gmid.load(kit, corner)` reads a table and returns a `Table`.

| Call | Returns |
|---|---|
| `Table.at(device, length, vgs, vds, vsb=0, width=None)` | the device at those voltages, as a `Bias` |
| `Table.at_gm_id(device, length, gm_id, vds, vsb=0, width=None)` | the device at that gm/ID, as a `Bias` |
| `Table.along_vgs(device, length, vds, vsb=0, width=None)` | a `Bias` at every VGS point of the grid |
| `Table.curves(device, length, vds, vsb=0, width=None)` | every quantity over the VGS grid |

The width is the finger width in um. The extensive quantities (id, gm, gds, gmb, the capacitances, sth and sfl) come back per um of width at that finger width, so a `Bias` needs no table width to be divided out. A `Bias` holds the finger width, gm/ID, the current density id_w (A/um), gm_w, gds_w and gmb_w, the intrinsic gain gm/gds, fT = gm / (2 pi cgg), the capacitances per um of width, vth, vdsat and the noise densities per um. `input_noise(width, frequency)` gives the input-referred noise voltage of a device of that total width.

A lookup between two widths of the axis divides each width column by its own width and blends the two with a weight that is linear in 1/W, so a lookup at an axis width is exact. A SKY130 lookup must give the finger width, unless the device's axis holds a single width (nfet_01v8_lvt). Note that a single SKY130 width stands for no other width, so nfet_01v8_lvt can be looked up at 5 um only. On SG13G2 a lookup at any positive width, or without one, reads the one column.

Between grid points the quantities are interpolated linearly in log L on the device's own axis, in VSB and in VDS, and by PCHIP along VGS. Current, conductances and noise are interpolated on a log scale, along the width axis too. A width, length, voltage or gm/ID outside the grid is an error that names the value and the range. The gm/ID of the SKY130 pfet_01v8 has a second plateau near 15 to 17 S/A, over which the current density changes by two decades (see tt_pfet_01v8.png), so one gm/ID can be met at several gate voltages. `at_gm_id` then takes the highest of them.

`Table.widths[device]` and `Table.lengths[device]` are the axes of a device. `Table.axes` holds the voltage axes and, under width and length, the common lists of the grid, which a device with a list of its own does not use.

`load` refuses a table whose format, kit, corner, axes, shapes or values are wrong, or whose any_width differs from the kit's. The format is 3 since the width axis was added (2 brought the length axis of each device), and a table of format 1 or 2 is refused with a request to run weyr tables. `load` also checks that every device's drain current at full bias falls along its length axis and grows along its width axis, so that a table with two length or two width columns exchanged is refused.

## Checks

tests/test_tables.py builds small tables (three lengths, VGS in 50 mV and VDS in 0.3 V steps, two VSB values) at tt on both kits through the same code and compares one grid point of every table device with a separate one-device deck of the same finger width. In the SKY130 table pfet_01v8_lvt has widths and lengths of its own (1.3 and 10 um, and 0.4, 0.75 and 1.5 um against 0.35, 0.5 and 1 um), and it is compared at both widths. The model's current, gm and gds at the operating point must agree within 1% and vth within 1 mV, Cgg with the gate current of an ac analysis at 1 MHz within 1%, the drain noise at 1 MHz with a noise analysis within 2%, and gm with the ac drain current within 2%. The one-device decks must put the two pfet_01v8_lvt thresholds more than 30 mV apart and the lookups must repeat that difference within 1 mV, so a lookup that ignored the width fails. The SG13G2 noise, which comes from the model's outputs, is thereby compared with a noise analysis.

The tests also cover a lookup halfway between the two widths in 1/W, a lookup without a width on a device of two widths, SG13G2 lookups at several widths, a lookup just inside and just outside each edge of the grid, of a device's own widths and lengths and of the gm/ID range, a lookup between VGS points, two length or two width columns exchanged, a width axis or an lvt length axis out of order, missing or of the wrong size, a garbled any_width, a table of format 1 or 2 (tests/cases/gmid_format1.npz and gmid_format2.npz), a grid whose device widths or lengths are wrong or have no model bin, and a missing, garbled or foreign table. The kit's own SKY130 grid is built on a coarse voltage grid, so every (W, L) of it must find a model bin.

## Build time

The five SKY130 tables and their four charts were built in 831 s of wall time by `taskset -c 4,5 weyr tables sky130 --build /tmp/widthbuild`, limited to two of the machine's eight cores, as many as CI has. The same command took 340 s before the width axis was added, and the deck has 98 devices in place of 49. The SKY130 time goes mainly to the noise analyses, whose cost grows with the number of devices. One corner takes 260 to 350 s in its ngspice process, so the five corners finish in three rounds on two cores. The five SG13G2 tables and two charts took 23 s by `taskset -c 4,5 weyr tables sg13g2`. The ten tables take 258 MB, of which 220 MB are SKY130.
