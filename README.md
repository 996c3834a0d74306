# weyr-sizer

weyr-sizer designs the first switched-capacitor integrator of a linear-exponential incremental ADC on SKY130 and SG13G2. It writes the netlists, testbenches and Magic layout of the block from a design point and hands them to the sign-off command.

```
make          # loop model, gm/ID tables of both kits, netlists and testbenches of both OTAs and integrators, layout of the SKY130 OTA, and the design checks
make check    # the same from source, the tests, and signoff run on both configurations
```

`make` creates the virtual environment `.venv` with numpy, scipy, jinja2, spicelib, matplotlib and pytest, all from PyPI. The design is built from the committed design point and the locked specification in `signoff/`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, every testbench at every corner, mismatch |
| ngspice | gm/ID tables, testbenches and the design checks |
| magic | layout from the generated Tcl, with the kit's device generators |
| netgen, klayout | called by signoff for LVS and DRC |
| openvaf | required on PATH by CI for the Verilog-A views to come |

The process kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints at the end of every run.

## Steps

| Command | Reads | Writes |
|---|---|---|
| `weyr model` | design/system.toml | tables of the loop study on standard output and in build/model/report.md, plots in build/model |
| `weyr tables sky130 sg13g2` | the kits' models, the corners of the specification, range_processes of design/system.toml | build/KIT/gmid/CORNER.npz and range_PROCESS_cold.npz, range_PROCESS_hot.npz, tt_DEVICE.png |
| `weyr size sky130`, `weyr size sg13g2` | design/system.toml, the loop model, the gm/ID tables, the specification | design/KIT/point.toml, doc/sizing_KIT.md |
| `weyr netlist KIT` | design/KIT/point.toml, the loop model | build/KIT/netlist/ota.spice and integrator.spice, build/KIT/benches/noise.sp, offset.sp, ac.sp, loop.sp, settle.sp, supply.sp, cycle.sp, and on SKY130 startup.sp |
| `weyr cycle KIT` | the cycle testbench, the cells and corner that signoff hands it, design/KIT/point.toml | cycle_error_pct and sum_cm_mv on standard output, cycle_table.txt in signoff's run folder |
| `weyr loop KIT` | the loop testbench, the integrator's schematic, the OTA netlist and corner that signoff hands it | the loop testbench's figures on standard output, with that OTA inside the integrator |
| `weyr layout sky130` | point.toml, the netlist | build/sky130/layout/ota.tcl, ota.mag |
| `weyr margins KIT` | point.toml, the netlist, design/system.toml, the corners of the specification and the crossings of its range | build/KIT/margins.txt |
| `weyr predict KIT` | point.toml, the gm/ID tables, the OTA's layout drawn and RC-extracted by `signoff extract` (SKY130), `signoff sim` of the loop testbench at every corner | predicted and simulated DC gain and GBW of the OTA in the exponential phase, misses |
| `weyr mc500 KIT ...` | `signoff sim` of the offset testbench with 500 mismatch samples at tt | doc/offset_mc500.md, build/KIT/mc500/offset_histogram.png |

`weyr model` runs the behavioural model of the converter loop for both kits. It derives the decimation weights and OSR_eff from the charge equations of the switched-capacitor network, sets each kit's full scale, and runs the SQNR and SNDR study. doc/loop_model.md describes the model and holds its tables.

`weyr size` sizes the capacitors and the OTA of one kit from the budgets in design/system.toml, the loop model's full scale and OSR_eff, and the gm/ID tables, sizes every switch of the network from an ngspice operating point of its unit at every corner, and writes the design point and the sizing report (doc/sizing.md describes the method). The design point is written only by `weyr size` and is committed. `make size` writes both, and `make check` builds them again under build/ so that signoff can compare them with the committed ones. `make predict KIT=sky130` compares the predicted DC gain and GBW of the OTA with the loop testbench's exponential configuration at every corner, with the OTA as it is signed off (on SKY130 the RC extraction of its layout, on SG13G2 its schematic), and fails on a miss beyond 20%. `make check` runs the same comparison on both kits in its tests (tests/test_predict.py).

`weyr netlist` writes the OTA and the integrator of one kit with their testbenches. The integrator's switched-capacitor network is built from the capacitor units and the switches of the design point, and its loop, settle and supply testbenches judge the integrator's rows. The cycle testbench clocks the integrator over a sequence of inputs and DAC codes that the loop model chooses, and `weyr cycle`, which signoff runs as the testbench's command at every corner, compares each output step with the loop model's step. A fourth configuration of it clips U and checks what the next conversion's reset leaves. Until the integrator has a layout its rows are judged on its schematic with the OTA's schematic inside, so on SKY130 signoff also runs `weyr loop` with the RC-extracted OTA in the integrator's schematic, and the row dc_gain_rc holds that gain to 60 dB. On SKY130 the startup testbench holds the OTA as the integrator's reset holds it, ramps its supply from 0 V with no initial condition, and compares its supply current 5 us later with that of its operating point. doc/integrator.md is its datasheet.

`make mc500` runs the offset testbench with 500 fixed-seed mismatch samples on each kit through `signoff sim` and writes the statistics to doc/offset_mc500.md and the histograms to build/KIT/mc500. It takes several minutes and is not part of `make check`.

`weyr tables` sweeps the table devices of each kit at every corner and writes the lookup tables that the sizing reads. On SKY130 it also sweeps tt, ss and ff at the coldest and hottest temperature of the corners up to their highest supply, without noise, for the sizing's rooms at the crossings of the supply and temperature range. doc/gmid.md describes the grid, the contents and the lookups.

`weyr layout sky130` draws the OTA as Magic Tcl with the kit's device generators and runs Magic on it. doc/layout.md describes the floorplan.

`weyr margins` runs the OTA's operating point at every corner and, on SKY130, at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff devices, in both chopper states and with the outputs at vcmo and swept to vcmo +-0.2 V. It fails when a device's saturation margin (vds - vdsat) falls below the floor in design/system.toml, when a chopper switch's on-resistance exceeds its budget, or when the SKY130 start-up device's gate-source voltage lies less than startup_off_mv below its threshold.

## Layout of the repository

| Path | Contents |
|---|---|
| weyr/ | the Python package and its Jinja2 templates |
| design/ | design points and the margins of the design checks |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| doc/ | design notes, the design-review table and run times |
| tests/ | pytest tests, with project-written inputs in tests/cases |
