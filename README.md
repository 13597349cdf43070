# nougat-wake

nougat-wake is an always-on 2.45 GHz wake-up receiver front end on IHP SG13G2, built from `sg13_lv_nmos` and `sg13_lv_pmos` devices with rppd and rhigh resistors at 1.2 V. An on-off keyed carrier is detected by a differential common-source pair through its square law, and the rise of the detector output against a matched replica is the received signal. The baseband gain chain, the offset loop, the latch and the correlator that complete the receiver are still to be built, and `signoff/pending` lists them.

The cell `wakeup_fe` is described in `design/wakeup_fe.spice`. Its layout is generated from that netlist by KLayout Python scripts in `layout/`, which place the PDK's SG13_dev PCells. The testbenches in `benches/` are plain ngspice decks.

## Detector

| device | size | connection |
|---|---|---|
| M1, M2 | 50 µm / 0.7 µm each, two units of five 5 µm fingers | gates on `rfp` and `rfn`, drains joined at `dp` |
| M3, M4 | as M1 | gates on `vg`, drains joined at `rp` |
| MB | as M1 | diode on `vg`, the bias reference |
| MC1, MC3 | 40 µm / 2 µm each, two units of four 5 µm fingers | cascodes from `dp` to `det` and from `rp` to `ref`, gates on `vc` |
| MCB | 20 µm / 2 µm, four units of one 5 µm finger | diode from `vc` to `vg`, stacked on MB |
| R_L | two rhigh segments of 1 µm / 18 µm each | from `vdd` to `det` and to `ref` |
| R_B | three rhigh segments of 0.5 µm / 15.2 µm | from `vdd` to `vc`, sets the reference current |
| R_T | rppd 4 µm / 0.5 µm (50 Ω) | from `rfp` and `rfn` to `vg` |
| C_G | PMOS, 10 units of 10 µm / 10 µm | decouples `vg` |

`design/wakeup_fe.spice` is written by the sizer (see Detector sizing), which chooses the pair's finger width, length and finger count, the design current and the loads, and derives the cascodes, the cascode diode and R_B from them. The pair and the replica each run at twice the current of the bias diode. The cascode diode carries the reference current at the cascodes' current density, so the pairs' drains sit at the bias diode's own drain voltage and the ratio holds at every corner. The bias current is set by R_B alone and does not depend on the loads. The dc bench measures the detector and reference currents with copies of R_L and R_B held at the cell's own node voltages, and the own spec row mirror_error holds the detector current within ±10 % of twice the reference current. The gate leakage of C_G into `vg` adds to the bias diode's current and is part of that error (Runs, section Cascoded detector at 29c609f).

All devices of the detector, replica, bias diode and cascodes sit in one array of two point-mirrored rows inside a ptap guard ring, with one-finger dummies at the row ends. Each row is mirror-symmetric in unit size, so the gate stubs of the two rows never meet in the channel between them. The RF pins are TopMetal2 via stacks with via arrays at every level, strapped to the terminations as wide as the stacks, because single top vias put tens of ohms in front of the 50 Ω terminations. The cell is extracted with wire resistance (`parasitics = "rc"`).

## Commands

| command | does |
|---|---|
| `make` | builds the gm/ID tables, the sizing and the layout from source into `build/` |
| `bin/wake tables` | sweeps the gm/ID tables alone (`make tables` calls it) |
| `bin/wake size` | sizes the detector into `build/sizing/` (`make sizing` calls it) |
| `make design` | copies a fresh sizing over `design/wakeup_fe.spice` and `design/sizing.csv` |
| `make test` | runs the test files side by side, prints the wall time of each and `N passed, N failed` |
| `make signoff` | runs `signoff run signoff/wakeup_fe.toml` on what `make` built |

`PDK_ROOT` must point at the process kits. `.ci/run` installs what is missing, runs `make test`, builds everything, runs sign-off whole and prints the open list.

## Sizing tool

The sizing tool is the Tcl package `wake` in `lib/wake`, run by `bin/wake` under plain tclsh. It drives ngspice 45 in batch. Each run gets a folder of its own with the kit's `.spiceinit` and `set num_threads=1`, and as many runs go at once as `nproc` reports (or `WAKE_JOBS`). A run that prints an error, stops before the end of its control block or prints a value that is no number is an error.

The gm/ID tables are swept from the kit's `cornerMOSlv.lib` for `sg13_lv_nmos` and `sg13_lv_pmos`, in the sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, at -40 °C, 27 °C and 85 °C. One CSV per device, section and temperature is written to `build/gmid/` (for example `sg13_lv_nmos_ff_85C.csv`), with source and bulk at 0 V and every voltage and current as a magnitude. Each table is a grid of single-finger devices.

| axis | values |
|---|---|
| length | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8 µm |
| finger width | 0.15, 0.2, 0.3, 0.5, 1, 2, 5, 10 µm |
| drain voltage | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2 V |
| gate voltage | 0 V to 1.2 V in 10 mV steps |

| column | unit | meaning |
|---|---|---|
| `id_a_per_um` | A/µm | drain current per finger width |
| `gm_over_id_1_per_v`, `gds_over_id_1_per_v` | 1/V | gm/ID and gds/ID |
| `gm2_over_id_1_per_v2` | 1/V² | g_m2nd/ID, where g_m2nd is half the second derivative of the drain current in the gate voltage |
| `cgg_f_per_um` | F/µm | gate capacitance, intrinsic and both overlaps |
| `noise_10khz_a2_per_hz_um`, `noise_100khz_a2_per_hz_um` | A²/(Hz·µm) | drain noise current density, flicker and thermal |
| `vdsat_v`, `vth_v` | V | saturation and threshold voltage of the model |
| `ioff_a_per_um` | A/µm | drain current at zero gate voltage and the row's drain voltage |

`wake::gmid::lookup` takes a device, section, temperature, length, total width, finger count and drain voltage, and either a gate voltage or a gm/ID on the falling side of the gm/ID curve. It interpolates in gate voltage (or gm/ID), linearly in drain voltage and logarithmically in finger width and length, and returns the figures of the whole device. A request outside the grid is an error that names the bound.

Two limits of the tables are known, and `tests/misses.txt` lists their cases. Fingers narrower than 0.2 µm at lengths under 0.18 µm read up to 16 % high in drain current, because the narrow-width effect between the two narrowest grid fingers is not log-linear. The model gives a multi-finger device less overlap capacitance than the sum of its fingers, so the gate capacitance of a device with several fingers reads high, by 15 % to 17 % for the ten-finger detector device in the CI run at c8cb63b (Runs, section gm/ID tables at c8cb63b). Near the peak of gm/ID the gate voltage is ill-conditioned, and a few millivolts of error there move the current by 10 % or more.

### Detector sizing

`bin/wake size` sizes the detector from the gm/ID tables and the link equations, and writes the netlist `build/sizing/wakeup_fe.spice`, the predicted figures per corner `build/sizing/sizing.csv` and a report `build/sizing/report.md`. The netlist and the predictions are committed as `design/wakeup_fe.spice` and `design/sizing.csv`, each with its generator in the first line, and signoff's rebuilt check holds them equal to a fresh build. The layout is generated from the committed netlist. The dc bench's copies of R_L and R_B repeat their sizes, and `tests/dc.test` fails when they drift from the netlist, so a new sizing that changes them needs the bench edited too. A sizing runs one process for each finger width and length, and took 101 s on 8 cores in the CI run at 2cb8dbe.

The candidates span finger widths of 5 µm and 10 µm, lengths of 0.5 µm to 2.8 µm, 2 to 10 fingers in each of the two units of a device, 3 µA to 14 µA per device at tt, and loads of two rhigh segments 1 µm wide and 4 µm to 24 µm long. Every device of the array shares one finger width, and the cascodes and the cascode diode keep the proportions that the layout needs. The bias resistor is the chain of two to six rhigh segments, 0.5 µm wide and 0.1 µm apart in length, nearest the design current at tt.

Each candidate is evaluated at the five corners of the specification. One short ngspice run per corner gives what the tables lack: the rhigh segment resistance as a linear fit in length, the rppd termination, and the threshold shift and g_mb/g_m of the cascodes against source-bulk voltage. The bias branch is solved for `vg` and `vc` from diode curves of the tables, and the pair's drain from the cascode's own table at its drain voltage. Then:

- the gate amplitude is that of the 50 Ω source halves against the termination, the gate capacitance and 50 fF of wiring on each RF net;
- the responsivity is the square law of `lib/wake/link.tcl` with the transimpedance from `dp` to `det`, R_L·g_in/(g_in + 2 g_ds), where g_in is the cascode's source conductance;
- the output noise is that of the four pair devices (flicker fitted as A/f + B to the tables' 10 kHz and 100 kHz points), the cascodes' noise divided into `det`, and the two loads' thermal noise, and `nep_pw` is its power average over 10 kHz to 200 kHz divided by the responsivity;
- the headroom is the least of the pair's drain voltage, the gate voltages of both diodes, the cascode's drain voltage against its saturation voltage, and the voltage that a first stage on `det` needs (an NMOS at gm/ID of 20 with 4 U_T for its tail). The cascode and the first stage are taken with the whole offset-loop tail (3 µA at tt, scaled with the bias current) on one load.

| limit | held at |
|---|---|
| responsivity | at least 2 kV/W at every corner |
| headroom | at least 4 U_T on every drain and diode, at every corner |
| detector and replica current | at most 200 µA less the rest of the architecture's budget at ff_hot (165.7 µA) |
| whole-cell current | at most 47.5 µA at every corner, 5 % under the specification's stretch limit of 50 µA (row current_low) |
| gate capacitance | at most 0.43 pF for each device, a third of the 50 Ω reactance at 2.45 GHz |
| carrier loss | at most 1.5 % from 24.5 MHz to 2.45 GHz, half of the own row short_form |

Among the candidates within every limit, the sizer takes the least current that reaches the stretch NEP of 17.8 pW/√Hz at every corner, and where none does, the least worst-corner NEP within 100 µA of detector and replica current at ff_hot. The whole-cell limit is the project's own addition: current_low is met today, and a met row must not be given up, while no candidate reaches the stretch NEP within 100 µA. The report lists the chosen point's figures and headroom per corner and the least worst-corner NEP for each 10 µA of current.

The prediction is compared with signoff's rx bench by the spec row responsivity_model, and with ngspice on the schematic by `tests/detector.test`. Three parts of the model are known to be coarse. The tables interpolate linearly in drain voltage, which reads g_ds high where the pair's drain lies between the 0.1 V and 0.2 V grid points (ff_hot). The gate leakage of the decoupling capacitor into `vg` is left out, which leaves the predicted mirror error about 2 points low at ff_hot (Runs, section Sized detector at 2cb8dbe). The carrier loss found after extraction was about twice the modelled one, which the carrier-loss limit allows for (Runs, section Sized detector at 2cb8dbe).

### Link equations

`lib/wake/link.tcl` holds the relations of the link budget and the offset loop. The square law takes g_m2nd as half the second derivative of the drain current in the gate voltage and the gate amplitude as an rms value, so each device adds g_m2nd·V_rms² to the DC drain current and the output is the load impedance times the sum over the devices. The sensitivity is P_sen = NEP + 10 log √BW + SNR_min, with the NEP converted from W/√Hz to dBm/√Hz, as in the D-band transceiver paper, Section III. The path loss is the Friis free-space loss, and the transmit power that a link needs is the sensitivity plus the path loss less both antenna gains. The offset loop's corner is 1/(2πRC) for a plain RC, and for the switched-capacitor loop k·f_clk/(2π·32) with k = A·G_OF·C_s/C_int, beside the exact -3 dB point of the sampled high-pass, which is 11 % lower at k = 0.28. A distance, bandwidth, resistance, capacitance or power that is not a positive number is an error.

`tests/link.test` reproduces the printed figures of both documents from their inputs in `tests/fixtures/papers.csv`: -12.7 dBm from 95.9 pW/√Hz, 2 GHz and 11 dB, 41.4 dB at 0.02 m and 140 GHz, -13.3 dBm with 21 dBi antennas, and 430 kHz from the receiver slides' 74 kΩ and 5 pF.

## Testbenches

The decks in `benches/` are run by signoff on the extracted cell at every corner.

| bench | figures | method |
|---|---|---|
| `dc` | `idd_ua`, `det_ua`, `reference_ua`, `mirror_error_pct`, `vg_mv`, `vc_mv`, `det_v` | operating point, with copies of the `det` load and the bias resistor held at the cell's node voltages |
| `rx` | `responsivity_vpw`, `responsivity_off_vpw`, `settling_pct`, `pin_nw`, `responsivity_short_vpw`, `short_error_pct` | one 2.45 GHz transient of a 10 ns quiet lead-in and a 100 ns burst, and a 500 ns burst at 24.5 MHz |
| `rx`, through `benches/post.tcl` | `noise_uv`, `nep_pw`, `nep_10k_pw`, `nep_200k_pw`, `sensitivity_dbm` | ac and noise from 10 kHz to 200 kHz |
| `rx`, through `benches/post.tcl` | `responsivity_error_pct` | the responsivity against the prediction in `design/sizing.csv` for `SIGNOFF_CORNER` |

Responsivity is the rise of the mean of v(`ref`) − v(`det`) from the last 5 ns of the quiet lead-in to the last 40 ns of a burst of -40 dBm available power, divided by that power. The rise over the lead-in from the operating point, taken with the same step and tolerances, is `responsivity_off_vpw`, which the own row carrier_off holds within ±10 V/W. `settling_pct` is the rise over the burst's last 20 ns against the 20 ns before, as a share of the whole rise, and the own row burst_settling holds it within ±0.05 %. For a single time constant of up to 20 ns this keeps the mean within about 0.05 % of its settled value. The burst length was chosen from 500 ns bursts of the extracted cell at every corner, where the slowest corner (ss_cold) settled with a time constant of about 7 ns, and the 100 ns burst gave the figures of the 500 ns one within 0.02 % (Runs, section Short carrier burst). The transients run under the KLU solver, which halved their CPU time with the same figures at tt and ff_hot (Runs, section Solver levers of the rx bench), and the ac and noise runs under Sparse, because ngspice 45 has no `.noise` under KLU. For the noise figures the deck injects an AC test current into `det`, which gives the gain A(f) from `det` to the output, and runs `.noise` on the output. Until the baseband chain exists the output is v(`det`) − v(`ref`). The post script reads both spectra and the responsivity from the run folder and computes NEP(f) = √S_out(f) / (|A(f)|·R_v). `nep_pw` is its power average over 10 kHz to 200 kHz, and `sensitivity_dbm` follows from it with a 200 kHz bandwidth and an SNR_min of 11 dB. The script fails on a missing file, a line that does not parse, spectra on different frequencies, data that do not cover the band, and a responsivity that is not positive.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which runs the PDK's DRC and LVS, extracts parasitics, simulates the testbenches on the extracted netlist at every corner of the specification and holds each figure against `signoff/wakeup_fe.limits.toml`. The limits file is a copy of the locked specification and is never edited. The last line of a run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason.

## Tools

| tool | version seen | note |
|---|---|---|
| ngspice | 45 | Debian serves 44.2, which `.ci/run` installs only where no ngspice is present |
| KLayout | 0.30.8 | PCells need `KLAYOUT_PATH` set to the PDK's klayout folder, which the Makefile does |
| tclsh | 8.6 with tcllib | |
| Magic, Netgen | 8.3, 1.5 | used by `signoff` |
