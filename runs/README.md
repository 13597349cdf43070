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

## gm/ID tables at 664785c

`.ci/run` on a clean clone at 664785c with an empty HOME, on a machine with 8 cores that was also running four other ngspice processes. `bin/wake tables` built the 30 tables in 54 s. `make test` took 160 s wall and 9.8 CPU minutes, and the whole run 5.7 min wall and 24.2 CPU minutes, with the same signoff verdict and figures as the CI run at a2f5abc.

Twenty sizes of `tests/cases/gmid_sizes.csv` were looked up by gm/ID and simulated at the table's gate voltage. All twenty are within the 10 % limit.

| size | device | corner | drain current, table against ngspice | gm, table against ngspice |
|---|---|---|---|---|
| detector_tt | nmos | tt, 27 °C | -2.4 % | -1.9 % |
| detector_ff_hot | nmos | ff, 85 °C | -1.9 % | -1.5 % |
| detector_ss_cold | nmos | ss, -40 °C | -2.6 % | -2.0 % |
| diode_tt | nmos | tt, 27 °C | -1.8 % | -2.4 % |
| cascode_ff_cold | nmos | ff, -40 °C | -2.9 % | -2.5 % |
| pair_weak | nmos | tt, 85 °C | -0.1 % | -0.1 % |
| pair_moderate | nmos | ss, 27 °C | -0.3 % | -0.1 % |
| tail_strong | nmos | fs, -40 °C | -0.9 % | -3.8 % |
| short_strong | nmos | sf, 85 °C | -1.5 % | -0.7 % |
| long_weak | nmos | tt, -40 °C | +0.7 % | +0.5 % |
| narrow_mirror | nmos | ff, 27 °C | +4.8 % | +2.6 % |
| load_pmos_tt | pmos | tt, 27 °C | 0.0 % | 0.0 % |
| load_pmos_ss_cold | pmos | ss, -40 °C | -0.2 % | -0.1 % |
| load_pmos_ff_hot | pmos | ff, 85 °C | +0.2 % | +0.1 % |
| source_pmos_weak | pmos | sf, 27 °C | -0.7 % | -0.7 % |
| source_pmos_strong | pmos | fs, 85 °C | +0.2 % | +0.3 % |
| switch_pmos | pmos | tt, -40 °C | -5.0 % | -4.5 % |
| mirror_pmos_long | pmos | ss, 85 °C | -0.1 % | 0.0 % |
| bias_pmos_moderate | pmos | ff, -40 °C | +0.1 % | +0.1 % |
| bias_pmos_deep | pmos | tt, 27 °C | -0.5 % | -0.5 % |

The other columns were each held against a second simulation at one point in the same run.

| figure | point | table | ngspice |
|---|---|---|---|
| g_m2nd | nmos tt 27 °C, 100 µm / 0.5 µm, 10 fingers, 0.85 V, gm/ID 22 | 17.79 mA/V² | 17.82 mA/V² (second difference, 5 mV steps) |
| g_m2nd | pmos tt 27 °C, 8 µm / 1.7 µm, 2 fingers, 0.55 V, gm/ID 16 | 161.3 µA/V² | 161.0 µA/V² |
| gds | nmos ss -40 °C, 24 µm / 0.6 µm, 4 fingers, 0.45 V, gm/ID 18 | 46.16 µS | 46.26 µS (drain sweep) |
| cgg | the same point | 103.4 fF | 96.1 fF (ac run at 1 MHz) |
| drain noise at 10 kHz, 100 kHz | nmos tt 85 °C, 20 µm / 0.35 µm, 2 fingers, 0.7 V, gm/ID 20 | 2.729e-22, 3.197e-23 A²/Hz | 2.757e-22, 3.228e-23 A²/Hz (noise run) |
| drain noise at 10 kHz, 100 kHz | pmos ff 27 °C, 6 µm / 2.4 µm, 1 finger, 0.3 V, gm/ID 12 | 3.545e-24, 9.178e-25 A²/Hz | 3.548e-24, 9.098e-25 A²/Hz |
| leakage | nmos ff 85 °C, 0.15 µm / 0.13 µm, 0.6 V and 1.2 V | 0.367 nA, 0.502 nA | 0.367 nA, 0.502 nA (operating point) |

The gate capacitance of a four-finger device reads 7.6 % high, because the model gives a multi-finger device less overlap capacitance than the sum of its fingers, and the table is swept on single fingers.
