# Offset over 500 samples

The offset testbench of the OTA was run with 500 mismatch samples of fixed seeds (1 to 500) at tt on each kit by `make mc500`, on 2026-12-20. The offset row of the specification judges mean +- 3 sigma of 40 samples against -9 to 9 mV. These runs show how that figure spreads and how many single samples fall outside the limit. Sigma is taken about the mean with n - 1, as the row takes it. This file is written by `weyr mc500` and is not edited by hand.

| Kit | Netlist | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Least (mV) | Greatest (mV) | Outside -9 to 9 mV | Histogram |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | Extracted netlists | 500 | 0.706 | 1.115 | -2.639 | 4.052 | -2.028 | 4.582 | 0 | build/sky130/mc500/offset_histogram.png |
| sg13g2 | Schematic of ota | 500 | -0.038 | 0.901 | -2.741 | 2.665 | -2.839 | 2.659 | 0 | build/sg13g2/mc500/offset_histogram.png |

The offset row takes seeds 1 to 40, the first samples of these runs, which give:

| Kit | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|
| sky130 | -2.0983 | 3.9930 |
| sg13g2 | -2.9605 | 2.8588 |

| Kit | Command | Wall time on 6 cores |
|---|---|---|
| sky130 | `signoff sim signoff/integrator_sky130.toml offset --corner tt --samples 500 --out build/sky130/mc500` | 581 s |
| sg13g2 | `signoff sim signoff/integrator_sg13g2.toml offset --corner tt --samples 500 --out build/sg13g2/mc500` | 37 s |
