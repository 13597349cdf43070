# Runs

Records of runs whose figures the documents quote. Each names the commit that was run.

## CI run at a2f5abc

`.ci/run` on a clean clone with an empty HOME, on a machine with 8 cores. The verdict was SIGNOFF OPEN, with drc, lvs and pex passed and the open rows as listed in `signoff/pending`.

| step | wall | CPU |
|---|---|---|
| `make test` (layout and 22 tests) | 40 s | 3.2 min |
| `make` | 0 s | 0 min |
| `signoff run` (drc 15 s, lvs 1 s, pex 1 s, spec 193 s) | 194 s | 16.0 min |
| whole | 3.9 min | 19.2 min |

Figures of the extracted cell (area 3911 µm²):

| corner | supply current (µA) | responsivity at 2.45 GHz (V/W) | responsivity at 24.5 MHz (V/W) | short form (%) | delivered power (nW) | carrier off (V/W) |
|---|---|---|---|---|---|---|
| tt | 23.9 | 3047 | 3055 | 0.25 | 99.52 | -1.1e-5 |
| ss_cold | 13.8 | 4870 | 4889 | 0.39 | 99.38 | 2.7e-5 |
| ss_hot | 22.3 | 2411 | 2414 | 0.14 | 99.44 | 1.2e-5 |
| ff_cold | 26.5 | 4401 | 4416 | 0.32 | 99.46 | -1.3e-5 |
| ff_hot | 45.1 | 2225 | 2225 | 0.03 | 99.33 | -7.9e-6 |

## Detector noise at tt

`detector_noise.sp`, run from this folder with the PDK's `.spiceinit` beside it and `PDK=ihp-sg13g2`, on the schematic at a2f5abc. The output noise of v(`ref`) − v(`det`) integrated over 10 kHz to 200 kHz was 35.7 µV rms.

## Mirror ratio at tt

An operating point of the schematic at a2f5abc at tt gave v(`vg`) = 0.146 V and v(`det`) = 0.880 V. With the 30.0 kΩ load this is 5.33 µA in each detector device, while the diode of the same size carries about 2.63 µA (the 2.59 µA of the bias resistor and about 46 nA of gate leakage from the PMOS decoupling), so the detector runs at 2.0 times its 1:1 ratio.
