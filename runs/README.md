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

## gm/ID tables at c8cb63b

`.ci/run` on a clean clone at c8cb63b with an empty HOME, on a machine with 8 cores. `bin/wake tables` built the 30 tables in 65 s. `make test` took 208 s wall and 12.8 CPU minutes, the signoff run 170 s and 13.6 CPU minutes, and the whole run 6.3 min wall and 25.7 CPU minutes. The signoff verdict and figures were those of the CI run at a2f5abc.

The twenty sizes of `tests/cases/gmid_sizes.csv` were looked up by gm/ID and simulated at the table's gate voltage. All twenty are within the 10 % limit. The gate capacitance is printed beside them and not judged.

| size | device | corner | drain current, table against ngspice | gm | cgg |
|---|---|---|---|---|---|
| detector_tt | nmos | tt, 27 °C | -2.3 % | -1.9 % | +17.3 % |
| detector_ff_hot | nmos | ff, 85 °C | -1.9 % | -1.5 % | +16.5 % |
| detector_ss_cold | nmos | ss, -40 °C | -2.6 % | -2.0 % | +15.4 % |
| diode_tt | nmos | tt, 27 °C | -1.7 % | -2.2 % | +10.1 % |
| cascode_ff_cold | nmos | ff, -40 °C | -2.9 % | -2.5 % | +8.4 % |
| pair_weak | nmos | tt, 85 °C | 0.0 % | 0.0 % | +0.5 % |
| pair_moderate | nmos | ss, 27 °C | -0.3 % | -0.1 % | +5.2 % |
| tail_strong | nmos | fs, -40 °C | 0.0 % | -3.0 % | +3.9 % |
| short_strong | nmos | sf, 85 °C | -1.5 % | -0.7 % | +0.3 % |
| long_weak | nmos | tt, -40 °C | +0.7 % | +0.5 % | +0.9 % |
| narrow_mirror | nmos | ff, 27 °C | +0.8 % | +0.2 % | +1.5 % |
| load_pmos_tt | pmos | tt, 27 °C | 0.0 % | 0.0 % | +0.8 % |
| load_pmos_ss_cold | pmos | ss, -40 °C | -0.2 % | -0.1 % | +0.7 % |
| load_pmos_ff_hot | pmos | ff, 85 °C | +0.2 % | +0.1 % | +0.8 % |
| source_pmos_weak | pmos | sf, 27 °C | -0.6 % | -0.7 % | +3.6 % |
| source_pmos_strong | pmos | fs, 85 °C | +0.2 % | +0.4 % | 0.0 % |
| switch_pmos | pmos | tt, -40 °C | -0.3 % | +0.2 % | -0.7 % |
| mirror_pmos_long | pmos | ss, 85 °C | -0.1 % | 0.0 % | -0.4 % |
| bias_pmos_moderate | pmos | ff, -40 °C | +0.1 % | +0.1 % | +0.3 % |
| bias_pmos_deep | pmos | tt, 27 °C | -0.5 % | -0.5 % | +4.3 % |

The seven probe cases of `tests/cases/gmid_probe.csv` are points where a probe of 373 lookups against ngspice (200 drawn at random with a fixed seed, the rest in regions of doubt), run outside CI on the tables of 664785c, found the table weak. Three narrow-finger cases read 12.2 % to 15.9 % high in drain current and miss the 10 % limit, and both eight-finger cases read their gate capacitance 32.3 % and 37.5 % high. These five are listed misses in `tests/misses.txt`. Each probe case is also held within 25 % (50 % for the gate capacitance), so a listed miss cannot grow unseen.

The other columns were each held against a second simulation at one point in the same run.

| figure | point | table | ngspice |
|---|---|---|---|
| g_m2nd | nmos tt 27 °C, 100 µm / 0.5 µm, 10 fingers, 0.85 V, gm/ID 22 | 17.80 mA/V² | 17.82 mA/V² (second difference, 5 mV steps) |
| g_m2nd | pmos tt 27 °C, 8 µm / 1.7 µm, 2 fingers, 0.55 V, gm/ID 16 | 161.3 µA/V² | 161.0 µA/V² |
| gds | nmos ss -40 °C, 24 µm / 0.6 µm, 4 fingers, 0.45 V, gm/ID 18 | 46.16 µS | 46.26 µS (drain sweep) |
| cgg | the same point | 103.4 fF | 96.1 fF (ac run at 1 MHz) |
| drain noise at 10 kHz, 100 kHz | nmos tt 85 °C, 20 µm / 0.35 µm, 2 fingers, 0.7 V, gm/ID 20 | 2.729e-22, 3.197e-23 A²/Hz | 2.757e-22, 3.228e-23 A²/Hz (noise run) |
| drain noise at 10 kHz, 100 kHz | pmos ff 27 °C, 6 µm / 2.4 µm, 1 finger, 0.3 V, gm/ID 12 | 3.546e-24, 9.180e-25 A²/Hz | 3.548e-24, 9.098e-25 A²/Hz |
| triode current | nmos tt 27 °C, 10 µm / 0.5 µm, 1.0 V gate, 0.075 V drain | 377.7 µA | 380.2 µA (operating point) |
| leakage | nmos ff 85 °C, 0.15 µm / 0.13 µm, 0.6 V and 1.2 V | 0.367 nA, 0.502 nA | 0.367 nA, 0.502 nA (operating point) |

The gate capacitance of a device with several fingers reads high because the model gives it less overlap capacitance than the sum of its fingers, and the table is swept on single fingers.

## NEP and sensitivity at 3eb6a15

`.ci/run` on a clean clone at 3eb6a15 with an empty HOME, on a machine with 8 cores. The verdict was SIGNOFF OPEN with lock, drc, lvs and pex passed. The rx bench now adds an ac run and a noise run from 10 kHz to 200 kHz, and `benches/post.tcl` turns them into NEP and sensitivity. The cell was extracted with capacitance only. The other figures were those of the CI run at a2f5abc.

| corner | responsivity (V/W) | output noise, 10 kHz to 200 kHz (µV rms) | NEP at 10 kHz (pW/√Hz) | NEP at 200 kHz (pW/√Hz) | `nep_pw` (pW/√Hz) | `sensitivity_dbm` |
|---|---|---|---|---|---|---|
| tt | 3047 | 35.8 | 42.9 | 24.0 | 26.9 | -38.2 |
| ss_cold | 4870 | 38.4 | 26.8 | 16.5 | 18.1 | -39.9 |
| ss_hot | 2411 | 37.8 | 55.7 | 32.5 | 36.0 | -36.9 |
| ff_cold | 4401 | 33.3 | 29.1 | 15.2 | 17.4 | -40.1 |
| ff_hot | 2225 | 34.2 | 62.7 | 29.9 | 35.3 | -37.0 |

The nep row (at most 1000 pW/√Hz) is met at every corner. The stretch sensitivity of -40 dBm is met only at ff_cold.

In `make test` of the same run, the square law with g_m2nd from a second difference of three copies of a detector device at its own operating point (2.462 mA/V² at 0.146 V gate and 0.880 V drain), the 24.9 kΩ load at `det` from an ac run and the 2.230 mV peak gate amplitude at 2.45 GHz predicted 3051 V/W on the schematic at tt, against 3052 V/W from the rx bench. The post script's NEP on the same run, 26.87 pW/√Hz, was within 1 % of ngspice's own integral of the output noise divided by the responsivity.

| step | wall | CPU |
|---|---|---|
| `make test` (tables 67 s, layout, 201 tests) | 244 s | 13.2 min |
| `make` | 0 s | 0 min |
| `signoff run` (drc 15 s, spec 179 s) | 181 s | 15.1 min |
| whole | 7.1 min | 28.3 min |

## Cascoded detector at 29c609f

`.ci/run` on a clean clone at 29c609f with an empty HOME, on a machine with 8 cores. The verdict was SIGNOFF OPEN with lock, drc, lvs and pex passed. The detector and replica pairs are cascoded, the cell is extracted with wire resistance, and the dc bench measures the detector and reference currents.

| corner | supply current (µA) | detector current (µA) | reference current (µA) | mirror error (%) | v(`vg`) (mV) | v(`vc`) (mV) | v(`det`) (V) |
|---|---|---|---|---|---|---|---|
| tt | 25.7 | 10.31 | 5.022 | +2.7 | 168 | 380 | 0.861 |
| ss_cold | 13.8 | 5.55 | 2.734 | +1.5 | 263 | 552 | 0.935 |
| ss_hot | 24.1 | 9.71 | 4.732 | +2.6 | 155 | 358 | 0.852 |
| ff_cold | 28.1 | 11.29 | 5.491 | +2.8 | 189 | 416 | 0.875 |
| ff_hot | 47.0 | 18.99 | 8.955 | +6.1 | 90 | 240 | 0.790 |

| corner | responsivity (V/W) | NEP at 10 kHz (pW/√Hz) | NEP at 200 kHz (pW/√Hz) | `nep_pw` (pW/√Hz) | `sensitivity_dbm` |
|---|---|---|---|---|---|
| tt | 3478 | 56.8 | 26.8 | 31.7 | -37.5 |
| ss_cold | 5228 | 34.4 | 18.6 | 21.0 | -39.3 |
| ss_hot | 2737 | 73.3 | 36.2 | 42.2 | -36.2 |
| ff_cold | 4984 | 39.0 | 17.2 | 20.9 | -39.3 |
| ff_hot | 2363 | 85.4 | 35.9 | 44.5 | -36.0 |

The mirror error holds within ±10 % at every corner, and the responsivity stays above 2 kV/W. Part of the error at ff_hot is the gate leakage of the PMOS decoupling capacitor into `vg`. `mirror_split.sp`, a flat copy of the schematic at ff_hot with ammeters in the pair and the bias diode, run from this folder with the PDK's `.spiceinit` beside it and `PDK=ihp-sg13g2`, gave 5.90 % against the bias resistor's current and 3.51 % against the diode's own current, so 2.4 points of the error are leakage. The rest follows from the pair's drains, which sat 12.2 mV above `vg` in the same run. NEP rose from 26.9 pW/√Hz to 31.7 pW/√Hz at tt against the CI run at 3eb6a15. The loads grew by 10 % and the cascodes raise the impedance at `det`, so the output noise of both pairs and loads rose by 34 % while the responsivity rose by 14 %. The square-law test of `make test` in the same run found 30.9 kΩ from the pair's drains to `det` at tt, against 24.9 kΩ from `det` itself before.

The same sources were built in a second checkout, extracted with capacitance only (`parasitics = "c"`), and `signoff sim` ran the rx bench on that extraction at every corner.

| corner | capacitance only (V/W) | with wire resistance (V/W) | difference |
|---|---|---|---|
| tt | 3484.0 | 3478.1 | -0.17 % |
| ss_cold | 5260.3 | 5227.9 | -0.62 % |
| ss_hot | 2736.9 | 2737.0 | 0.00 % |
| ff_cold | 5005.6 | 4983.6 | -0.44 % |
| ff_hot | 2357.1 | 2362.7 | +0.24 % |

The first layout lost 15 % to 16 % with wire resistance. Its RF pins were TopMetal2 via stacks with one TopVia1 and one TopVia2, and its extraction with wire resistance at f109ca7 put about 13 Ω between the `rfp` pin and its termination, over two paths of 23 Ω and 31 Ω. With 2 × 2 top vias, 6 × 6 lower vias and straps as wide as the stacks, the pin reaches the termination through 4.7 Ω and the node that feeds the gate tracks through 2.6 Ω, which leaves the responsivity within 1 % of the capacitance-only figure.

`effective_resistance.py` solves the extracted resistor network of a net with its port grounded. On `vss` the largest effective resistance from any piece to the port was 630 Ω, on the substrate terminal of a bias rhigh segment, and every rhigh and rppd substrate terminal lay between 255 Ω and 630 Ω. Every nmos terminal lay within 21.5 Ω of the port (the gates of the end dummies, tied through their gate bars), and the sources of the active devices within 10.2 Ω. The first layout, extracted the same way at f109ca7, gave 568 Ω on an rhigh substrate terminal and 18.7 Ω on the dummy gates. The resistors of 0.1 MΩ and more between `vss` pieces are branches of the reduced network in parallel with paths of a few ohms, so no active device and no ring segment hangs on them, and none needed a new metal tie.

| step | wall | CPU |
|---|---|---|
| `make test` (tables 52 s, layout, 205 tests) | 220 s | 12.3 min |
| `make` | 0 s | 0 min |
| `signoff run` (drc 16 s, spec 719 s) | 721 s | 56.8 min |
| whole | 15.7 min | 69.2 min |

## Sized detector at 2cb8dbe

The detector sizer chose the pair, replica and bias diode at two units of 25 µm / 0.7 µm (five 5 µm fingers each), 5 µA per device at tt, loads of two rhigh segments of 1 µm / 18 µm and a bias resistor of three segments of 0.5 µm / 15.2 µm. The cell measures 5637 µm² and is clean in DRC and LVS. The hand-sized detector before it held its bias diode at 90 mV at ff_hot in the CI run at 29c609f, below the 4 U_T (123 mV) that the sizer requires, and the sized one holds 127 mV there.

Predicted figures are those of `design/sizing.csv`. Simulated ones come from `.ci/run` on a clean clone at 2cb8dbe with an empty HOME, on a machine with 8 cores, on the cell extracted with wire resistance. The verdict was SIGNOFF OPEN with lock, rebuilt, drc, lvs, pex and faults passed.

| corner | responsivity, predicted (V/W) | simulated (V/W) | `responsivity_error_pct` | NEP, predicted (pW/√Hz) | simulated (pW/√Hz) | supply current, predicted (µA) | simulated (µA) | v(`det`), predicted (V) | simulated (V) | mirror error, predicted | simulated |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4860 | 4823 | -0.76 % | 37.4 | 38.0 | 25.18 | 25.28 | 0.660 | 0.657 | +0.78 % | +1.56 % |
| ss_cold | 7778 | 7606 | -2.21 % | 23.5 | 24.0 | 13.68 | 13.68 | 0.774 | 0.774 | +0.55 % | +0.82 % |
| ss_hot | 3748 | 3724 | -0.63 % | 49.9 | 50.5 | 23.53 | 23.52 | 0.649 | 0.649 | +0.98 % | +1.27 % |
| ff_cold | 6972 | 6922 | -0.72 % | 25.0 | 25.5 | 27.83 | 28.08 | 0.678 | 0.673 | +0.65 % | +1.88 % |
| ff_hot | 2940 | 3082 | +4.84 % | 56.5 | 56.3 | 44.86 | 45.57 | 0.568 | 0.557 | +1.11 % | +3.07 % |

The responsivity_model row holds at every corner. The largest error is at ff_hot, where the pair's drain lies at 133 mV, between the tables' 0.1 V and 0.2 V drain-voltage points, and the linear interpolation reads the pair's g_ds high. The predicted mirror error leaves out the decoupling capacitor's gate leakage into `vg`. The short_form row gave 0.13 % to 0.42 %, and sensitivity -35.0 dBm (ff_hot) to -38.7 dBm (ss_cold), so the stretch row stays missed.

The sizer's front of worst-corner NEP against detector and replica current at ff_hot, among the candidates that hold every limit but those on current:

| up to (µA) | current (µA) | worst NEP (pW/√Hz) | candidate, each unit |
|---|---|---|---|
| 30 | 28.5 | 59.8 | 25 µm / 1.4 µm, 4 µA at tt, loads 2 × 22 µm |
| 40 | 39.0 | 52.3 | 30 µm / 1 µm, 5.5 µA, loads 2 × 18 µm |
| 50 | 43.0 | 51.7 | 30 µm / 0.7 µm, 6 µA, loads 2 × 16 µm |
| 60 | 53.3 | 45.0 | 40 µm / 0.7 µm, 7.5 µA, loads 2 × 14 µm |
| 70 | 64.7 | 41.0 | 50 µm / 0.5 µm, 9 µA, loads 2 × 10 µm |
| 80 | 71.2 | 41.0 | 50 µm / 0.5 µm, 10 µA, loads 2 × 10 µm |

The chosen point draws 36.0 µA in detector and replica at ff_hot, because every point of the 40 µA bin takes the whole cell over 47.5 µA.

### Carrier loss

The first sizing, at 9a427ee, chose two units of 30 µm / 1.4 µm at 5 µA. In `signoff sim` of the rx bench on that cell, extracted with wire resistance, the responsivity at 2.45 GHz lay 2.0 % to 3.0 % below the one at 24.5 MHz, and the own row short_form failed at ff_hot (3.01 %). On the schematic the same point gave -0.06 %. Standalone decks of the rx bench's first transient, on the schematic at ff_hot, gave 2616, 2630, 2742 and 2882 V/W with steps of 10, 5, 2 and 1 ps at reltol 1e-5, and 2611 and 2615 V/W with steps of 5 and 2 ps at reltol 1e-6. The rise at the small steps is numerical, and the bench's 5 ps step lies within 0.6 % of the converged figure. On the extracted cell the same deck gave 2577 V/W at reltol 1e-5 and 2566 V/W at 1e-6 against 2655 V/W at 24.5 MHz, so the loss after extraction is real. An ac deck on the extracted cell lost 2.7 % of the gate's power from 24.5 MHz to 2.45 GHz, and its `rfp` and `rfn` nets held 48 fF and 54 fF of wiring. The sizer now adds 50 fF of wiring to the gate capacitance and holds the modelled loss under 1.5 %, and the resized cell gives 0.13 % to 0.42 %.

### Solver tolerance of the rx bench

With `abstol=1e-14` the carrier-off transient of the resized, extracted cell (f1d30a8) ran past signoff's 30 minutes at tt and ss_cold in `signoff sim`. A standalone deck of its first 10 ns at tt took 15972 Newton iterations for 1283 timepoints, against 2016 for 1009 at `abstol=1e-12`. Standalone decks of the carrier-on transient gave 4822.54 V/W at both tolerances on the extracted cell at tt, and 3080.19 V/W at both on the schematic at ff_hot, so the bench now runs at 1e-12.

### Faults and CI time

Both planted faults of this part were caught in the same run. `load_halved` failed the responsivity_model row at every corner, by -45.5 % to -50.2 %. Its own test in `make test` expected 2444 V/W at tt from the halved load, 0.503 times the full one, and the schematic gave 2478 V/W. `best_corner` made `tclsh tests/all.tcl -file sizer.test` fail, first on `sizer-worst-of-responsivity_vpw`.

| step | wall | CPU |
|---|---|---|
| `make test` (tables 89 s, sizing 101 s, 295 tests) | 409 s | 21.2 min |
| `make` | 0 s | 0 min |
| `signoff run` (spec 594 s, faults 1309 s) | 1905 s | 103.1 min |
| whole | 38.6 min | 124.3 min |

A second sizing ran on the same machine during `make test`, so that step's times are high. The faults take longer than the spec, because `load_halved` rebuilds the layout, extracts it and runs the rx bench again at all five corners, and its ff_hot run alone took about 12 minutes.

## Short carrier burst

The rx bench holds one 2.45 GHz transient per corner: 10 ns without a carrier, then a 100 ns burst whose mean over its last 40 ns gives the responsivity. Until dbee75c it held two 500 ns transients, one with and one without the carrier, each averaged over its last 200 ns. Both forms were run on the cell extracted with wire resistance, from the layout of the sizing at dbee75c, in the work tree of 87380d4. `rx_burst.sp` holds the 500 ns forms of dbee75c and prints the mean of every shorter burst from the same run, and `signoff sim runs/rx_burst.toml burst` ran it at every corner. `signoff sim signoff/wakeup_fe.toml rx` ran the new bench, with the KLU solver of the next section.

The mean over the last 40 ns of a burst of each length, against the 500 ns form:

| corner | 60 ns | 70 ns | 80 ns | 90 ns | 100 ns | 120 ns | 200 ns |
|---|---|---|---|---|---|---|---|
| tt | -0.331 % | -0.051 % | -0.012 % | -0.006 % | -0.005 % | -0.004 % | -0.002 % |
| ss_cold | -1.290 % | -0.318 % | -0.082 % | -0.025 % | -0.011 % | -0.006 % | -0.003 % |
| ss_hot | -0.554 % | -0.099 % | -0.020 % | -0.006 % | -0.004 % | -0.003 % | -0.001 % |
| ff_cold | -0.153 % | -0.022 % | -0.009 % | -0.007 % | -0.006 % | -0.004 % | -0.001 % |
| ff_hot | -0.050 % | -0.008 % | -0.006 % | -0.004 % | -0.004 % | -0.003 % | -0.001 % |

The output settles with one main time constant, about 7 ns at ss_cold, where the loads are largest, and under 4 ns at ff_hot. A slow creep of about 0.005 % remains to 500 ns. A probe of the schematic at tt read the first 50 ns of a burst 6.5 % under its settled mean, which is a time constant of about 3.3 ns, against about 5.4 ns for the extraction at tt, so the extraction's wiring slows the output by about 1.6 times. A 100 ns burst keeps the worst corner within 0.011 %.

| corner | responsivity, 500 ns (V/W) | 100 ns (V/W) | difference | delivered power, 500 ns (nW) | 100 ns (nW) | difference | carrier off, 500 ns (V/W) | 10 ns lead-in (V/W) | `settling_pct` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4822.54 | 4822.32 | -0.005 % | 99.604 | 99.610 | +0.006 % | 0 | 0 | 0.0011 % |
| ss_cold | 7605.70 | 7604.86 | -0.011 % | 99.289 | 99.295 | +0.006 % | 0.001 | 0 | 0.0085 % |
| ss_hot | 3724.45 | 3724.30 | -0.004 % | 99.377 | 99.383 | +0.006 % | 0 | 0 | 0.0015 % |
| ff_cold | 6922.05 | 6921.66 | -0.006 % | 99.684 | 99.689 | +0.006 % | 0 | 0 | 0.0014 % |
| ff_hot | 3081.83 | 3081.71 | -0.004 % | 99.646 | 99.652 | +0.006 % | 0 | 0 | 0.0011 % |

Every figure lies within 0.1 % of the 500 ns form, and the carrier-off figure within its row. The output did not move from its operating point during the lead-in at any corner of that run, so the carrier-off figure printed 0. The CI run at 44ea073 printed 0.001 V/W at ff_cold on its own extraction, as the 500 ns form had at ss_cold, and every other figure of the table to the digits shown. The own row burst_settling holds `settling_pct` within ±0.05 %. The two 500 ns transients took 13.0 CPU minutes a corner in that run (64.8 CPU minutes for the five corners, on a machine loaded to about 10 runs on 8 cores), and the new bench takes about 1 CPU minute (next section).

## Solver levers of the rx bench

`rx_levers.tcl` runs `benches/rx.sp` on the extracted cell under each lever at tt and ff_hot (`tclsh runs/rx_levers.tcl build/study/levers tt ff_hot`). It takes the extraction and signoff's header from a dc run of `signoff sim`, extracts the cell a second time with capacitance only, and prints the bench's figures with the CPU time and Newton iterations of every analysis. The CPU times are read from the ngspice process's own /proc entry after each analysis, because ngspice's `rusage` times are wall-clock times and the machine was shared.

The bench as committed runs its transients under the KLU solver. ngspice 45 refuses `.noise` under KLU, and a `reset` brings back the deck's solver, so the deck sets `option klu` after each reset and `option sparse` before the ac and noise runs.

| analysis | tt: CPU | timepoints | iterations | ff_hot: CPU | timepoints | iterations |
|---|---|---|---|---|---|---|
| netlist and setup | 0.66 s | | | 0.69 s | | |
| transient at 2.45 GHz, with its operating point | 58.6 s | 11009 | 30227 | 55.6 s | 11009 | 29886 |
| transient at 24.5 MHz | 2.8 s | 509 | 1412 | 3.1 s | 509 | 1401 |
| ac, 96 points | 0.31 s | | 10 | 0.34 s | | 9 |
| noise, 96 points | 0.38 s | | 10 | 0.39 s | | 9 |
| whole run | 62.4 s | | | 59.9 s | | |

The carrier transient is 94 % of the run. The step is held at the bench's maximum of 10 ps throughout (11009 points for 110 ns), at 2.7 Newton iterations a point and about 5.3 ms of CPU time a point. The extracted cell has 589 circuit equations against 326 with capacitance only. The rx bench on the schematic took 6.7 s of CPU time at tt in `signoff sim --schematic`, so the extraction with wire resistance costs about nine times the schematic.

| lever | figures against the bench at tt | at ff_hot | CPU at tt | at ff_hot | kept |
|---|---|---|---|---|---|
| the bench (KLU for the transients) | | | 62.4 s | 59.9 s | yes |
| Sparse throughout (the bench at dbee75c) | equal to six digits | equal to six digits | 116.0 s | 111.9 s | no |
| `method=gear` | responsivity -0.016 %, short form +0.024 %, NEP +0.016 % | -0.016 %, +0.034 %, +0.016 % | 62.6 s | 61.4 s | no, no gain |
| maximum step 15 ps | responsivity -0.083 %, NEP +0.083 % | -0.167 %, +0.168 % | 44.8 s | 42.4 s | no, over 0.1 % |
| maximum step 20 ps | responsivity -0.129 %, NEP +0.129 % | -0.262 %, +0.263 % | 35.1 s | 32.1 s | no, over 0.1 % |
| capacitance only, KLU | responsivity +0.232 %, power +0.073 %, short form +0.076 %, NEP -0.311 % | -0.178 %, -0.193 %, -0.396 %, +0.102 % | 37.8 s | 35.7 s | measured only |
| capacitance only, Sparse | as above | as above | 38.2 s | 34.5 s | measured only |

KLU gave every figure to the six digits that the bench prints and halved the transients' CPU time. Gear integration moved nothing by more than 0.034 % but saved no time, because the step is set by the maximum step and not by the truncation error. A longer maximum step saves time in proportion but moves the responsivity past 0.1 % at ff_hot. The cell extracted with capacitance only runs 1.7 times faster than the bench, and its figures lie 0.04 % to 0.40 % from those with wire resistance. That is outside the 0.1 % of this study, so it suits the baseband and clocked benches to come, while the RF front keeps a cell of its own extracted with wire resistance. KLU gains nothing there, because the smaller matrix is cheap to factor.

## Clocked stand-in cost

`clocked_standin.sp` hangs a sampled latch on `det` and `ref` of the extracted cell, as a stand-in for the clocked benches to come. Two transmission gates (sg13_lv_nmos 1 µm and sg13_lv_pmos 2 µm wide, both 0.13 µm long) sample the nets onto two `cap_cmim` capacitors of 8 µm × 8 µm (about 97 fF) in the first half of each 800 kHz period. A StrongARM latch of 11 devices reads the capacitors 5 ns after they are released, and two inverters buffer its outputs, 19 MOS devices in all. The clock phases are pulse sources with 1 ns edges, and the RF inputs are terminated as in the rx bench with its sources at zero amplitude. A bench current of 50 nA into `det`, reversed every period, plants +2.3 mV and -2.9 mV between the capacitors at tt (+1.2 mV and -2.4 mV at ff_hot), so the latch output `q` must alternate. The deck runs ten periods (12.5 µs) after the operating point, with the time step bounded at 10 ns.

`signoff sim runs/clocked_standin.toml standin` extracted the cell with wire resistance, from the same layout as the sections above, at tt and ff_hot. With the stand-in the circuit has 663 equations. `clocked_cost.sh` ran the deck that signoff wrote again with only its `.options` line changed, and 2 µs of the rx bench's short form on the same extraction (24.5 MHz at -40 dBm, `tran 500p 2u 0 1n`). Each case was one ngspice process with one thread, and each ran three times on the shared machine (load average 5.9 to 15.8 on 8 cores). Timepoints and iterations were the same in every pass. The times are the transient's own time as ngspice's `rusage` reports it, as the median of the three passes. Each process's user time was within 0.5 s of its wall time, so they stand for CPU time, and the passes differed by up to 30 %.

Stand-in, ten periods:

| corner | reltol | method | solver | timepoints | iterations | CPU (s) | CPU a period (s) | decisions right |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-3 | trapezoidal | Sparse | 1774 | 5097 | 18.8 | 1.88 | 5 of 10 |
| tt | 1e-3 | trapezoidal | KLU | 1772 | 4996 | 10.9 | 1.09 | 5 of 10 |
| tt | 1e-5 | trapezoidal | Sparse | 3128 | 9738 | 35.8 | 3.58 | 10 of 10 |
| tt | 1e-5 | trapezoidal | KLU | 3141 | 9785 | 20.9 | 2.09 | 10 of 10 |
| tt | 1e-3 | gear | Sparse | 1872 | 5227 | 19.3 | 1.93 | 10 of 10 |
| tt | 1e-3 | gear | KLU | 1872 | 5200 | 11.0 | 1.10 | 10 of 10 |
| ff_hot | 1e-3 | trapezoidal | Sparse | 1792 | 5364 | 17.9 | 1.79 | 10 of 10 |
| ff_hot | 1e-3 | trapezoidal | KLU | 1792 | 5364 | 11.5 | 1.15 | 10 of 10 |
| ff_hot | 1e-5 | trapezoidal | Sparse | 3046 | 9417 | 33.8 | 3.38 | 10 of 10 |
| ff_hot | 1e-5 | trapezoidal | KLU | 3050 | 9426 | 20.1 | 2.01 | 10 of 10 |
| ff_hot | 1e-3 | gear | Sparse | 1872 | 4889 | 17.7 | 1.77 | 10 of 10 |
| ff_hot | 1e-3 | gear | KLU | 1872 | 4889 | 9.9 | 0.99 | 10 of 10 |

Carrier at 24.5 MHz, 2 µs:

| corner | reltol | method | solver | timepoints | iterations | CPU (s) | ms a timepoint | responsivity (V/W) |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-5 | trapezoidal | Sparse | 2009 | 5560 | 18.6 | 9.3 | 4838.2 |
| tt | 1e-5 | trapezoidal | KLU | 2009 | 5560 | 10.2 | 5.1 | 4838.2 |
| tt | 1e-3 | trapezoidal | Sparse | 2009 | 5406 | 17.7 | 8.8 | 4835.3 |
| tt | 1e-3 | trapezoidal | KLU | 2009 | 5406 | 9.5 | 4.7 | 4835.3 |
| tt | 1e-3 | gear | Sparse | 2009 | 5474 | 18.2 | 9.1 | 4836.5 |
| tt | 1e-3 | gear | KLU | 2009 | 5474 | 10.5 | 5.2 | 4836.5 |
| ff_hot | 1e-5 | trapezoidal | Sparse | 2009 | 5525 | 17.6 | 8.8 | 3089.0 |
| ff_hot | 1e-5 | trapezoidal | KLU | 2009 | 5525 | 10.6 | 5.3 | 3089.0 |
| ff_hot | 1e-3 | trapezoidal | Sparse | 2009 | 5409 | 17.2 | 8.6 | 3087.6 |
| ff_hot | 1e-3 | trapezoidal | KLU | 2009 | 5409 | 9.1 | 4.6 | 3087.6 |
| ff_hot | 1e-3 | gear | Sparse | 2009 | 5473 | 17.7 | 8.8 | 3088.3 |
| ff_hot | 1e-3 | gear | KLU | 2009 | 5473 | 10.0 | 5.0 | 3088.3 |

The responsivity of the carrier runs, the mean over their last five periods, shows that the carrier was on, and it moves by less than 0.1 % with the tolerance and the method.

KLU gave the same timepoints and iterations as Sparse and took 36 % to 47 % less CPU time. At reltol 1e-5 the stand-in took 1.7 times the timepoints and 1.9 times the iterations of 1e-3, and about 400 of its timepoints were rejected. ngspice's default vntol of 1 µV at reltol 1e-3 changed neither the timepoints nor the CPU time beyond the spread of the passes, and the decisions at tt were wrong there too. In the carrier run the 1 ns step bound sets the timepoints at every tolerance, at 2.7 iterations a timepoint. The earlier estimates of about 1 s a period at 1e-3 and 3 s a period at 1e-5 hold for KLU at 1e-3 and for Sparse at 1e-5, and the carrier's 7 ms a timepoint lies between KLU (4.6 ms to 5.3 ms) and Sparse (8.6 ms to 9.3 ms).

At reltol 1e-5 the latch decided right in every period at both corners, and `q` swung 1.23 V at tt and 1.21 V at ff_hot. At 1e-3 with trapezoidal integration it was right at ff_hot, but at tt it never set `q` with KLU and set it in the wrong periods with Sparse, so only the periods that expect a low `q` count as right. With `method=gear` at 1e-3 the latch was right at both corners. An earlier form of the stand-in, with a NAND latch on the outputs whose state loaded the two sides unequally, decided wrong with gear at tt, and with Sparse ngspice stopped there with "Timestep too small". That form is not kept. The latch must resolve a few millivolts while its inner nodes fall by 1.2 V within about a nanosecond, and at 1e-3 the truncation error is of that size. A clocked bench must therefore run at 1e-5, or hold its decisions against a run at 1e-5, and the open list keeps that as `todo:review-clocked-tolerance`.

The cases are reproduced from the top folder by `signoff sim runs/clocked_standin.toml standin --corner tt --out build/study/standin_tt` and then `runs/clocked_cost.sh build/study/standin_tt/spec/standin/tt build/study/standin_tt_cost 1`, and the same with `ff_hot`. The script exits with status 1 where a stand-in case decides wrong, which the tt cases at 1e-3 with trapezoidal integration do.

## CI runs at 87380d4 and 44ea073

`.ci/run` on a clean clone at 87380d4 with an empty HOME, on a machine with 8 cores that also ran the stand-in study of the section above. The verdict was SIGNOFF OPEN with lock, rebuilt, drc, lvs, pex and faults passed, and the open rows as listed in `signoff/pending`.

| step | wall | CPU |
|---|---|---|
| `make test` (tables 63 s, sizing 102 s, layout, 323 tests and 5 listed misses in 57 s) | 226 s | 22.9 min |
| `make` | 0 s | 0 min |
| `signoff run` (drc 16 s, lvs 1 s, pex 4 s, spec 63 s, faults 114 s) | 178 s | 10.4 min |
| whole | 6.8 min | 33.4 min |

The test files took 56.1 s (guard_ring.test), 23.6 s (gmid.test), 15.4 s (link.test), 12.2 s (detector.test) and under 4 s each for the rest, side by side. `load_halved` failed the responsivity_model row at every corner, by -45.5 % (ff_hot) to -50.2 % (ss_cold). The same patch in a copy of that clone, run by hand, took 5 s to rebuild the layout and 67 s of wall time and 5.1 CPU minutes to extract it and run the rx bench at five corners with `signoff sim`, and gave -49.2 % at tt. `signoff run --only faults` on the same clone took 224 s and 9.5 CPU minutes, because it runs the spec check once more without the fault.

The same on a clean clone at 44ea073, which adds study decks, records and documents to 87380d4, on a machine with nothing else running, ended with the same verdict, gave the rx figures of the section Short carrier burst, and took 216 s and 21.4 CPU minutes for `make test`, 178 s and 9.7 CPU minutes for `signoff run` (spec 67 s, faults 110 s), and 6.6 min and 31.1 CPU minutes in all.

A separate `make test` on built tables and sizing, in the work tree of 87380d4, took 67 s of wall time and 5.8 CPU minutes for the test files alone, of which the guard ring tests took about 4. Run alone on the clone at 44ea073, the gm/ID tables took 57 s and 6.6 CPU minutes and the sizing 99 s and 9.7 CPU minutes, so these two are now the largest steps. The rx bench costs about 1 CPU minute a corner.

## Baseband chain sizing

Probes and checks made while the chain was sized, before the commit that landed it. Each ran ngspice on the schematic at one thread.

### Tail mirrors

With the first hand-sized chain (A1 40 µm / 1 µm per device on a plain twelve-finger mirror from `vg`), A1's tail node sat at 0.42 V against the bias diode's 0.198 V at tt. The sizer, which reads the tail from the tables at its own drain voltage, gave that tail 30.8 % (tt), 23.3 % (ss_cold), 31.9 % (ss_hot) and 29.1 % (ff_cold) more current than its ratio, and its predicted v(`o1p`) of 0.689 V at tt matched ngspice to the millivolt. With a cascode on `vc` at the cascode diode's density the same tail came within 0.2 % of its ratio, so every tail is cascoded.

### Body effect on the pairs

The pairs' sources sit 0.4 V to 0.6 V above the bulk. A 40 µm / 1 µm device (two units of four fingers) at 3.9 µA gave gm/ID of 28.3 V⁻¹ and gds/ID of 1.12 V⁻¹ at zero source-bulk voltage, and 29.1 V⁻¹ and 1.36 V⁻¹ with its source at 0.42 V. Taken from the tables alone, every stage gain of the hand-sized chain read 5 % high (A1 9.22 against 8.75 from ngspice at tt, the chain 1.7 dB high). With the pair curves swept in ngspice at raised sources, the stage gains came within 0.3 % (A1 7.94 against 7.96 at tt) and the chain within 0.15 dB at tt and ss_cold.

### Node capacitance

The impedance of A4's output of a sized schematic at ff_hot (NMOS band-limit capacitors of 1.005 pF from the tables at that gate voltage) held 1.081 pF, so 76 fF sat beside the capacitors in the pair's drains, the transmission gate and the resistor bodies. A single rhigh segment of 0.5 µm / 68.5 µm, driven at one end with the other grounded, showed 3.3 fF. An ac probe of a 40 µm / 2 µm device at tt gave 17 fF of gate-drain capacitance in saturation, 0.43 fF per µm of width. On an intermediate sizing (A1 of 20 µm / 2 µm per device on eight tail fingers), the -3 dB point of `det`'s impedance on the schematic at tt gave 7.60 ns, and a current driven across A1's outputs saw 128.6 kΩ a side and about 109 fF at 11.3 MHz. The sizer's 55 fF on `det` is the allowance that brings its model to those 7.6 ns, and the 20 fF on A1's outputs is an estimate for two load segments and no gate, which the later check in `tests/chain.test` holds within 8.2 % at tt (CI run at d06659a).

### Settling of the carrier burst

A1's gates on `det` and `ref` slow the rx bench's rise. On the first sizing (A1 80 µm / 2 µm per device) the `det` node's -3 dB point lay at 4.3 MHz at ss_cold (37 ns), and the 100 ns burst read 3 % low. With A1 of 20 µm / 2 µm per device and a 150 ns burst, the means over 20 ns windows at ss_cold still rose by 0.10 % from 120 ns to 140 ns after the burst began, and by 0.04 % from 180 ns to 200 ns. The tail decayed with about 90 ns. Tied to a fixed source instead of `det` and `ref`, the same A1 left the rise settled within 40 ns, and with `settle` high the tail stayed as it was, so it comes from A1 and not from the compression of A2 to A4. A1's gate-drain overlap, multiplied by its gain, couples `det` to A1's outputs, and their own time constant (54 ns by the sizer's model) sets the tail. The sizer therefore holds `det` at 15 ns and A1's outputs at 35 ns, and the burst is 200 ns long.

### Carrier preset

On the extraction with wire resistance of the chain as committed at 344f0db, a 200 ns burst from the quiet state still rose by 0.12 % over its last 20 ns at ss_cold (burst_settling missed at three corners), and the rx bench took 32 CPU minutes at five corners. The bench now runs the 24.5 MHz short form first and starts the 2.45 GHz transient with the short form's rise drawn from `det` as a bench current, which is switched off as the carrier starts. At ss_cold on the same extraction, v(`ref`) − v(`det`) then dipped from 777.4 µV to 692.9 µV within 2 ns of the burst's start and recovered to 768.0 µV at 45 ns, 770.6 µV at 85 ns and 770.8 µV at 120 ns (means over 2 ns), so the 20 ns windows ending at 85 ns and 105 ns after the lead-in differ by about 0.02 %. A 100 ns burst after a 5 ns lead-in was kept. The 24.5 MHz short form read 777.4 µV, 0.9 % above the settled 2.45 GHz rise.

## CI run at d06659a

`.ci/run` on a clean clone of d06659a with an empty HOME, on a machine with 8 cores: SIGNOFF OPEN, with lock, rebuilt, drc, lvs, pex and faults (2 of 2) passed and the open rows as listed in `signoff/pending`.

| step | wall | CPU |
|---|---|---|
| `make test` (tables 49 s, sizing 125 s, layout, 443 tests with 5 listed misses) | 233 s | 24.5 min |
| `make` | 0 s | 0 min |
| signoff (drc 14 s, lvs 2 s, pex 6 s, spec 272 s, faults 410 s) | 684 s | 39.4 min |
| whole run | 15.3 min | 63.9 min |

The sizing chose detector devices of 80 µm / 0.7 µm at 7.5 µA at tt, A1 of 20 µm / 2 µm per device on four tail fingers and A2 to A4 of 10 µm / 1 µm on two, by the knee rule: no receiver reached the s/σ of 9.75 at tt, the best within 187.7 µA was 5.89 at 89.5 µA, and the point takes 75.4 µA at ff_hot with 5.51. Its front held 13 receivers at two steps of 10 µA, because the limit of 25 ns on A1's outputs refuses most chains with 60 dB at ss_hot. The same sizing with a limit of 40 ns (outside CI, in a copy of the tree) held 26 receivers at seven steps from 45.0 µA (s/σ 3.97) to 141.1 µA (6.20), chose the same detector with A1 of 30 µm / 1 µm per device, and predicted 61.0 dB at ss_hot, but 14.4 ns on `det` at ss_cold, where the dip at the burst's start would need a longer burst than 100 ns.

Figures on the extraction with wire resistance, against the prediction in `design/sizing.csv`:

| corner | responsivity (V/W) | model error (%) | chain gain (dB) | predicted | band (kHz) | predicted | s/σ | predicted | NEP (pW/√Hz) | idd (µA) | settling (%) | short form (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4832 | -0.84 | 65.45 | 65.45 | 253.8 | 335.6 | 5.80 | 5.51 | 31.6 | 42.6 | 0.023 | 0.62 |
| ss_cold | 7612 | -2.55 | 69.08 | 69.10 | 157.8 | 216.9 | 10.68 | 10.13 | 20.0 | 23.1 | 0.037 | 0.90 |
| ss_hot | 3725 | -0.22 | 60.14 | 60.14 | 247.8 | 325.4 | 4.38 | 4.12 | 42.4 | 39.5 | 0.030 | 0.32 |
| ff_cold | 6957 | -1.20 | 72.63 | 72.65 | 265.0 | 359.6 | 8.55 | 8.18 | 21.0 | 47.4 | 0.017 | 1.00 |
| ff_hot | 3065 | +4.67 | 62.03 | 61.80 | 417.8 | 532.5 | 3.39 | 3.19 | 46.9 | 76.3 | 0.015 | 0.56 |

The tails' mirror errors were +0.6 % to +1.9 % for A1 and +3.3 % (ss_cold) to +9.0 % (ff_hot) for A2 to A4, whose single cascode finger runs at half the cascode diode's density, and the detector's +0.8 % to +2.6 %. The null search held 5.6 nA (ss_cold) to 36.1 nA (ff_hot) into `det`. The extracted bands lie 22 % to 27 % under the sizer's, which takes 75 fF on each stage output from the schematic and none of the layout's wiring. `load_halved` was caught at every corner by responsivity_model, -45.3 % (ff_hot) to -50.2 % (ss_cold).

CPU time of each bench and corner, from `signoff sim` on the same extraction (the figures include about 13 s of signoff's own work, which is most of the dc bench's):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rx | 254 s | 270 s | 239 s | 272 s | 217 s |
| dc | 14 s | 15 s | 14 s | 16 s | 13 s |

## Offset loop study

The offset loop was built, sized, drawn and run in benches, and it is kept on the branch offset-loop of the repository, outside the cell, because the cell with it misses the area limit (see Area below). The loop was brought up on the schematic before it was drawn. Each run below is one plain ngspice transient of the cell with the loop, at reltol 1e-3 with KLU and one thread, from an operating point with a bench current into `det` that planted about 30 mV between `det` and `ref`, then 60 or 80 periods with `settle` high and three normal transfers, 32 periods apart, from 32 periods after `settle` fell. The intermediate forms of the loop and their decks were scratch files and are not kept. What each step found, and the change that it caused:

| form | seen | change |
|---|---|---|
| single-stage amplifier (50 nA a side), auto-zero in settle too | in the unity-gain phase the amplifier could not charge the 180 fF settle capacitors, and the settle loop rang with a period of about 12 clock periods | settle transfers without auto-zero, the settle capacitors' top plates on a reference while `clk` is high |
| same | the amplifier outputs `yp` and `yn` moved the A_OF gates by about 1 mV when the output switches opened for a transfer, and the common-mode part reached `det` as 0.15 mV of difference through A_OF's imbalance | switches to the gates as transmission gates, and gate capacitors (later dropped for the second stage's stability) |
| single-stage amplifier with its current raised four times in settle | the common-mode feedback held the outputs 50 mV lower in settle than in normal mode, which moved `det` − `ref` by 0.55 mV when `settle` fell | common-mode feedback with a mirror load, then no boost at all |
| single-stage amplifier, gain 100 to 200 | settle left the low-gain output about 2 mV off its target, 80 mV (2.7 V_th) at full gain at tt | two-stage amplifier with Miller capacitors, gain about 500 |
| two-stage, threshold string at 0.78 V | the settle capacitors moved common-mode charge each period and the amplifier's inputs drifted to 0.15 V | the string's top drops what A4's loads drop |
| two-stage, settle top plates on the feedback's reference `cmr` | sampling the chain output kicked `cmr`, the common-mode loop and A_OF's gates, and `det` − `ref` fell by about 0.5 mV while the chain output was sampled, so settle corrected a fifth of what it should | a second reference `cmt` for the settle top plates |
| two-stage, A_OF gates at the cascode bias `vc` | at ss_cold the A_OF sources sat 0.07 V above `det`, and G_OF fell to 0.09 | the outputs' common mode one PMOS gate voltage below the A_OF sources, 0.12 V under `vdd`, and less degeneration (G_OF about 0.24) |

The last form is the one that the netlist generator writes at 0de7282 on the branch offset-loop. On its schematic, with 80 settle periods and 30 mV planted through the measured transfer of `det`, the chain output sampled before each normal transfer was:

| corner | V_th (mV) | after settle and 32 periods (mV) | after one transfer (mV) | after two (mV) | k from the three | level they approach (mV) |
|---|---|---|---|---|---|---|
| tt | 32.32 | 44.68 | 41.94 | 40.06 | 0.31 | 35.9 |
| ss_cold | 25.37 | 36.10 | 33.25 | 31.22 | 0.29 | 26.2 |
| ss_hot | 32.56 | 41.33 | 40.44 | 39.62 | 0.07 | 28.6 |
| ff_cold | 31.32 | 38.80 | 35.09 | 33.94 | 0.69 | 33.4 |
| ff_hot | 39.05 | 53.90 | 52.10 | 50.55 | 0.14 | 41.1 |

k and the level are taken from the three samples as a geometric series. The level lies 0.8 mV (ss_cold) to 3.6 mV (tt) above V_th at tt, ss_cold, ff_cold and ff_hot, within a tenth of V_th but at tt, and at ss_hot the steps are too small for the estimate. Settle leaves the output 7.5 mV (ff_cold) to 15 mV (ff_hot) above V_th, which two transfers do not remove. The settle offset has two parts. The low-gain share of V_th is a shortest rhigh segment, and its ratio to V_th differs from the chain's low-gain ratio by up to 11 %. The amplifier's finite gain leaves its inputs about 0.6 mV apart, which the settle transfer, with no auto-zero, takes as signal. On the schematic these runs took about 0.8 s of CPU time per clock period at tt (180 periods in 2.5 minutes).

### Loop bench on the schematic

The loop bench (`benches/loop.sp` on the branch offset-loop) plants 30 mV at `det` through the transfer of a bench current measured at the operating point, runs 80 settle periods and four normal transfers, reads the residual before the third transfer, plants a test step of 16 µV at `det` with the third transfer, 32 periods before the fourth, and reads each sample four periods clear of a transfer, because a transfer throws the chain output to about -430 mV for a period and it recovers within three. `signoff sim signoff/wakeup_fe.toml loop --schematic --corner tt` with the bench of f739368 on the netlist of 652e001 (the form above with the input switches at the least width) gave a residual of 0.054 δ (0.90 µV against δ = 16.75 µV), a step gain of 1931, k = 0.273 and f_HP = 0.878 kHz, so loop_residual and loop_corner held there. The sizer's discrete loop predicted k = 0.313 and 0.981 kHz at tt (13 % and 11 % above). The transient of 213 periods took 296 s of CPU time under trapezoidal integration, and a 30-period part of it took 27.6 s with gear against 49.5 s with trapezoidal integration.

### Clocked cost on the extraction

`signoff sim` of a 20-period form of the loop bench (4 settle periods and 16 normal ones, reltol 1e-3, gear, KLU) on the cell with the loop, extracted with wire resistance from the layout that the generator between 7d61d7c and 13c5301 on the branch drew for the netlist of 652e001 (3755 resistors, 6894 capacitors, 402 devices), took 232.9 s of transient time at tt by rusage, 11.6 s of CPU time per clock period, against about 0.8 s on the schematic. The loop bench's 213 periods would take about 41 minutes a corner, and the bench and the fault loop_open at five corners about 7 CPU hours, far past the CI budget. The architecture's remedy is to extract the RF front with wire resistance in a cell of its own and the rest of the block with capacitance only for the clocked benches.

### Operating points with the loop

With `clk`, `settle` and `xfer` held low, the integrator's inputs and the hold and settle plates have no path at DC, and a plain operating point of the cell did not converge: ngspice fell back to its transient operating point. Holding the inputs through inductors of 1 GH to a source and the plates by sources gave a plain operating point in 8 of 8 drives, and `.options rshunt=1e15` let the fallback converge. On the rx bench with an earlier form of the loop (a single-stage amplifier, the branch's runs record at 4ce6b2d, section Offset loop benches on the schematic), NEP at tt rose from 31.35 pW/√Hz to 33.47 pW/√Hz and σ from 91.1 µV to 96.7 µV, with about 12 % of the output noise power from the loop's devices, chiefly A_OF's tails and the amplifier's input pair, and the responsivity and chain gain stayed within 0.2 dB.

### Area

The loop drawn as a block of its own (`layout/loop.py` on the branch offset-loop), with the integrating capacitors over the detector and the chain and every NMOS and PMOS in its tap ring, passed DRC, LVS and extraction (`signoff run --only drc,lvs,pex` with the generator of b537d18 on the netlist of 652e001), but the cell grew to 24 910 µm² against the specification's 20 000 µm², which the cell without the loop meets. The cell is as wide as the detector (161.6 µm), and five things are stacked in its height: the detector and chain, the main channel, the chain's loads (52.7 µm tall), and the loop block (about 50 µm, of which about 18 µm is its own routing channel). Even packed without gaps, these blocks take about 20 700 µm² at that width. Two denser arrangements were tried and did not route: the loop's rows on the main channel without a channel of their own, and the resistor rows turned on their side. The loop therefore stays out of the cell until its layout is denser.
