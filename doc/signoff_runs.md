# Sign-off runs

## Run time

A whole run of the SKY130 configuration on this machine, with Magic's extraction of the OTA in RC and every testbench on the extracted netlist, took 2 min 8 s of wall time when limited to two cores:

```
taskset -c 0,1 signoff run signoff/integrator_sky130.toml -v
```

Without the limit (8 cores) the same run took 40 s. The spec check takes most of it (127 s on two cores), and most of that is the 40 offset samples and the five noise corners. The SG13G2 configuration had nothing built yet then and finished in under a second. The whole of `.ci/run` on a fresh clone with an empty HOME, limited to two cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), took 11 min 32 s once the gm/ID tables were added. The tables took 143 s of it, the tests 124 s and the spec check of the SKY130 configuration 214 s. With the loop model, the sizing of both kits, the SG13G2 OTA and the low-threshold devices in the SKY130 tables, the same run took 23 min on 2026-12-20 (commit 63174f9): the loop model 65 s, the tables 365 s and the tests 298 s.

## Results of the sized OTAs

`signoff run signoff/integrator_sky130.toml` and `signoff run signoff/integrator_sg13g2.toml` on the points that `weyr size` wrote (design/KIT/point.toml), run on four cores on 2026-12-20:

| Check or row | SKY130 (extracted) | SG13G2 (schematic) |
|---|---|---|
| drc, lvs, pex | pass | no layout in this release |
| rebuilt (committed point equals the one built) | pass | pass |
| area of ota | 12840 um^2 | |
| input_noise at 1 MHz, worst corner | 9.83 nV/rtHz at ss_hot (limit 15) | 7.76 nV/rtHz at ss_hot |
| offset, 40 samples at tt, mean +- 3 sigma | -3.37 to 4.90 mV (limit +-9 mV) | -2.96 to 2.86 mV |
| fault gmid_wrong_length (`make predict KIT=sg13g2`) | | caught |

The SKY130 OTA is larger than the hand point below, because the pair-side cascode grew to 29 fingers of 10/1.5 um for gain.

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
