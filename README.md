# nougat-wake

nougat-wake is an always-on 2.45 GHz wake-up receiver front end on IHP SG13G2, built from `sg13_lv_nmos` and `sg13_lv_pmos` devices with rppd and rhigh resistors at 1.2 V. An on-off keyed carrier is detected by a differential common-source pair through its square law, and the rise of the detector output against a matched replica is the received signal. Four DC-coupled differential stages amplify it. The offset loop, the latch and the correlator that complete the receiver are still to be built, and `signoff/pending` lists them.

The cell `wakeup_fe` is described in `design/wakeup_fe.spice`. Its layout is generated from that netlist by KLayout Python scripts in `layout/`, which place the PDK's SG13_dev PCells. The testbenches in `benches/` are plain ngspice decks.

## Detector

| device | size | connection |
|---|---|---|
| M1, M2 | 80 µm / 0.7 µm each, two units of eight 5 µm fingers | gates on `rfp` and `rfn`, drains joined at `dp` |
| M3, M4 | as M1 | gates on `vg`, drains joined at `rp` |
| MB | as M1 | diode on `vg`, the bias reference |
| MC1, MC3 | 40 µm / 2 µm each, two units of four 5 µm fingers | cascodes from `dp` to `det` and from `rp` to `ref`, gates on `vc` |
| MCB | 20 µm / 2 µm, four units of one 5 µm finger | diode from `vc` to `vg`, stacked on MB |
| R_L | two rhigh segments of 1 µm / 12 µm each | from `vdd` to `det` and to `ref` |
| R_B | two rhigh segments of 0.5 µm / 14.9 µm | from `vdd` to `vc`, sets the reference current |
| R_T | rppd 4 µm / 0.5 µm (50 Ω) | from `rfp` and `rfn` to `vg` |
| C_G | PMOS, 10 units of 10 µm / 10 µm | decouples `vg` |

The RF source must be AC-coupled to `rfp` and `rfn`, because R_T ties both pins to `vg`, the gate of the bias diode. A DC path from either pin to ground, such as a DC-coupled generator, a grounded balun winding or a shunt-inductor match, pulls `vg` down and leaves the detector and the chain without bias.

`design/wakeup_fe.spice` is written by the sizer (see Receiver sizing), which chooses the pair's finger width, length and finger count, the design current and the loads, and derives the cascodes, the cascode diode and R_B from them. The pair and the replica each run at twice the current of the bias diode. The cascode diode carries the reference current at the cascodes' current density, so the pairs' drains sit at the bias diode's own drain voltage and the ratio holds at every corner. The bias current is set by R_B alone and does not depend on the loads. The dc bench measures the detector and reference currents with copies of R_L and R_B held at the cell's own node voltages, and the own spec row mirror_error holds the detector current within ±10 % of twice the reference current. The gate leakage of C_G into `vg` adds to the bias diode's current and is part of that error (Runs, section Cascoded detector at 29c609f).

All devices of the detector, replica, bias diode and cascodes sit in one array of two point-mirrored rows inside a ptap guard ring, with one-finger dummies at the row ends. Each row is mirror-symmetric in unit size, so the gate stubs of the two rows never meet in the channel between them. The RF pins are TopMetal2 via stacks with via arrays at every level, strapped to the terminations as wide as the stacks, because single top vias put tens of ohms in front of the 50 Ω terminations. The cell is extracted with wire resistance (`parasitics = "rc"`).

## Baseband chain

| stage | devices | size | connection |
|---|---|---|---|
| A1 | pair | 20 µm / 2 µm each, two units of two 5 µm fingers | gates on `det` and `ref`, sources on `t1`, drains on `o1n` and `o1p` |
| A1 | cascode, tail | two 5 µm fingers of 2 µm, eight 5 µm fingers of 0.7 µm | from `t1` through `u1` to `vss`, gates on `vc` and `vg` |
| A1 | loads | two rhigh segments of 0.5 µm / 24.5 µm on each side | from `vdd` to `o1n` and `o1p` |
| A2, A3, A4 | pair | 10 µm / 2 µm each, two units of one 5 µm finger | on the previous stage's outputs, drains on `o2n`/`o2p`, `o3n`/`o3p` and `outn`/`outp` |
| A2, A3, A4 | cascode, tail | one 5 µm finger of 2 µm, two 5 µm fingers of 0.7 µm | gates on `vc` and `vg` |
| A2, A3, A4 | loads | three rhigh segments of 0.5 µm / 66 µm on each side | from `vdd` to the outputs |
| A2, A3, A4 | low-gain shunt | one segment like the loads on each side of a transmission gate of 4 µm / 0.13 µm devices | across the outputs, gates on `settle` and `settle_n` |
| band limit | NMOS capacitors | two units of 5 µm / 8 µm on each output | gates on `outp` and `outn` |
| | inverter | 1 µm and 2 µm / 0.13 µm | from `settle` to `settle_n` |

Each stage is an NMOS pair with rhigh loads, DC-coupled to the next, so the gain from v(`det`) − v(`ref`) to v(`outp`) − v(`outn`) is positive and a carrier drives the output negative. Every tail mirrors the detector's bias diode MB, with MB's finger width and length, under a cascode whose gate is on `vc`. The cascode has the fingers that bring it nearest the current density of the cascode diode MCB, so the tail's drain sits near MB's own drain voltage `vg` and the ratio holds at every corner, as the detector pair's does. A plain mirror from `vg` would put the tail's drain about 0.2 V above MB's, and the sizer gave such a tail 23 % to 32 % more current than its ratio (Runs, section Baseband chain sizing). A2 to A4 carry two tail fingers under one cascode finger, twice MCB's density, which leaves their tails 2.7 % (ss_cold) to 5.6 % (ff_hot) above their ratio in the sizing and 3.3 % to 9.0 % on the extraction in the CI run at d06659a (Runs, section CI run at d06659a). The own rows tail1_mirror to tail4_mirror hold each tail within ±10 %. The drop across each load is the tail current times an rhigh resistance, and the tail current is the reference current through R_B, so the drop follows the supply less `vc` and not the rhigh corner.

With `settle` high, the transmission gates of A2, A3 and A4 close and join two shunt segments across each stage's outputs. The shunt and the loads are segments of one size, so each stage's gain falls by a ratio of like resistors, which tracks over the corners, and the outputs' common-mode voltage does not move. The pair's output resistance and the gate's on-resistance (under 1 kΩ) move the ratio a little from the resistor ratio, and the sizer predicts it. The band is limited by NMOS capacitors on A4's outputs, which A4 drives, so their gate leakage is supplied by the stage.

On the extraction with wire resistance the chain gave 60.14 dB (ss_hot) to 72.63 dB (ff_cold) at 10 kHz, a band of 158 kHz (ss_cold) to 418 kHz (ff_hot) and s/σ of 3.39 (ff_hot) to 10.68 (ss_cold), with the whole cell drawing 23.1 µA to 76.3 µA (Runs, section CI run at d06659a). The own row chain_gain holds 60 dB at every corner. The margin at ss_hot is 0.14 dB, because the receiver's choice takes the least current, and among chains on one detector that is the one with the least gain that holds 60 dB. The bands lie 22 % to 27 % under the sizer's, whose capacitance allowance comes from the schematic and leaves out the layout's wiring on the stage outputs (`todo:chain-band-extraction`).

### Layout

The layout is built from block modules in `layout/`. `detector.py` returns the detector with A1's pair, cascode and tail inside its ptap ring, A1's pair point-mirrored over two rows with a dummy at each end of every row. `chain.py` returns the later stages, each one row (ABBA with end dummies, then cascode, tail and the settle switch's NMOS) in its own ptap ring, the band-limit capacitors in theirs, the PMOS switches and the inverter in one ntap ring, and the resistor rows of each stage (shunt, load a, load b, shunt). Each block is a cell with named pins. `wakeup_fe.py` packs the blocks around the detector's loads, joins their pins through one channel of Metal4 trunks fed by Metal3 risers (`route.py`), and keeps the smallest placement of those that route. Every count and size is taken from `design/wakeup_fe.spice`. Every NMOS lies in a closed ptap ring and every PMOS in an ntap ring in its own NWell, and the ports and the probed nets (`det`, `ref`, `vg`, `vc`, `o1p` to `o3n`, `outp`, `outn`) are labelled on metal in the top cell.

## Commands

| command | does |
|---|---|
| `make` | builds the gm/ID tables, the sizing and the layout from source into `build/` |
| `bin/wake tables` | sweeps the gm/ID tables alone (`make tables` calls it) |
| `bin/wake size` | sizes detector and chain into `build/sizing/` (`make sizing` calls it) |
| `bin/wake size --ceiling 60` | sizes them within 60 µA of supply current at ff_hot, another point of the front |
| `make design` | copies a fresh sizing over `design/wakeup_fe.spice` and `design/sizing.csv` |
| `make test` | runs the test files side by side, prints the wall time of each and `N passed, N failed` |
| `make signoff` | runs `signoff run signoff/wakeup_fe.toml` on what `make` built |

`PDK_ROOT` must point at the process kits. `.ci/run` installs what is missing, runs `make test`, builds everything, runs sign-off whole and prints the open list.

## Sizing tool

The sizing tool is the Tcl package `wake` in `lib/wake`, run by `bin/wake` under plain tclsh. It drives ngspice 45 in batch. Each run gets a folder of its own with the kit's `.spiceinit` and `set num_threads=1`, and as many runs go at once as `nproc` reports (or `WAKE_JOBS`). A run that prints an error, stops before the end of its control block or prints a value that is no number is an error. A singular matrix or a failed gmin stepping in an operating point is an error too, unless a later gmin or source stepping completes, which is how ngspice recovers from a floating inner node of an rhigh segment or a noise node of a device.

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

### Receiver sizing

`bin/wake size` sizes detector and baseband chain together from the gm/ID tables and the link equations, and writes the netlist `build/sizing/wakeup_fe.spice`, the predicted figures per corner `build/sizing/sizing.csv`, the chosen point `build/sizing/chosen.txt` and a report `build/sizing/report.md`. The netlist and the predictions are committed as `design/wakeup_fe.spice` and `design/sizing.csv`, each with its generator in the first line, and signoff's rebuilt check holds them equal to a fresh build. The layout is generated from the committed netlist. The dc bench's copies of the loads and of R_B repeat their sizes, and `tests/dc.test` fails when they drift from the netlist, so a new sizing that changes them needs the bench edited too.

The code is split by block. `lib/wake/sizer.tcl` holds what the blocks share (the corners, the corner runs of the kit's resistors and of body effect, interpolation and diode curves, the worst-corner picks, the choice of the receiver, its front and the report), `lib/wake/detector.tcl` the detector's candidates, model and limits, and `lib/wake/chain.tcl` the chain's. A sizing runs one process for each detector finger width and length, one for the chain's pair curves at each corner, and chain sizing for the short-listed detectors in slices, as many at once as `nproc` reports.

#### Detector

The candidates span finger widths of 5 µm and 10 µm, lengths of 0.5 µm to 2.8 µm, 2 to 10 fingers in each of the two units of a device, 3 µA to 14 µA per device at tt, and loads of two rhigh segments 1 µm wide and 4 µm to 24 µm long. Every device of the array shares one finger width, and the cascodes and the cascode diode keep the proportions that the layout needs. The bias resistor is the chain of two to six rhigh segments, 0.5 µm wide and 0.1 µm apart in length, nearest the design current at tt.

Each candidate is evaluated at the five corners of the specification. One short ngspice run per corner gives what the tables lack: the rhigh segment resistance as a linear fit in length, the rppd termination, and the threshold shift and g_mb/g_m of the cascodes against source-bulk voltage. The bias branch is solved for `vg` and `vc` from diode curves of the tables, and the pair's drain from the cascode's own table at its drain voltage. Then:

- the gate amplitude is that of the 50 Ω source halves against the termination, the gate capacitance and 50 fF of wiring on each RF net;
- the responsivity is the square law of `lib/wake/link.tcl` with the transimpedance from `dp` to `det`, R_L·g_in/(g_in + 2 g_ds), where g_in is the cascode's source conductance;
- the output noise is that of the four pair devices (flicker fitted as A/f + B to the tables' 10 kHz and 100 kHz points), the cascodes' noise divided into `det`, and the two loads' thermal noise;
- the headroom is the least of the pair's drain voltage, the gate voltages of both diodes, and the cascode's drain voltage against its saturation voltage, with the whole offset-loop tail (3 µA at tt, scaled with the bias current) on one load.

| limit | held at |
|---|---|
| responsivity | at least 2 kV/W at every corner |
| headroom | at least 4 U_T on every drain and diode, at every corner |
| detector and replica current | at most 187.7 µA at ff_hot, the specification's 200 µA less the budget of the offset loop, latch and bias core |
| gate capacitance | at most 0.43 pF for each device, a third of the 50 Ω reactance at 2.45 GHz |
| carrier loss | at most 1.5 % from 24.5 MHz to 2.45 GHz, half of the own row short_form |

The prediction is compared with signoff's rx bench by the spec row responsivity_model, and with ngspice on the schematic by `tests/detector.test`. Three parts of the model are known to be coarse. The tables interpolate linearly in drain voltage, which reads g_ds high where the pair's drain lies between the 0.1 V and 0.2 V grid points (ff_hot). The gate leakage of the decoupling capacitor into `vg` is left out, which leaves the predicted mirror error about 2 points low at ff_hot (Runs, section Sized detector at 2cb8dbe). The carrier loss found after extraction was about twice the modelled one, which the carrier-loss limit allows for (Runs, section Sized detector at 2cb8dbe).

#### Chain

A chain candidate is A1's length (0.5 µm, 1 µm or 2 µm), its fingers per unit (2 to 8, two units per device, of the detector's finger width, because A1 shares the detector's array), its tail in fingers of the bias diode (4 to 20) and its load drop at tt (0.3 V or 0.4 V), with A2 to A4 sharing one length (0.5 µm to 2 µm), one or two 5 µm fingers per unit, a tail of 2 to 6 fingers and a drop of 0.3 V to 0.5 V. A drop becomes a load segment length, 0.5 µm wide and rounded to 0.5 µm. Each cascode has the fingers that bring it nearest the cascode diode's current density. The band-limit capacitors take the count of 5 µm / 8 µm units that puts the band at tt nearest 300 kHz while every corner stays at or above 200 kHz.

The pair devices sit with their sources 0.3 V to 0.6 V above the bulk, where the tables, swept at zero source-bulk voltage, read g_ds about 20 % low at the same current (Runs, section Baseband chain sizing). The sizer therefore sweeps each pair geometry once per corner in ngspice with the source raised to 0 V, 0.2 V, 0.4 V and 0.6 V and the drain 0.1 V to 0.6 V above it, and takes gm/ID and gds/ID from these curves, and the capacitance, noise and v_dsat from the tables. At every corner, from the detector's own `vg`, `vc`, `det` and reference current:

- each tail current is the bias diode's current density at the tail's drain voltage, found with the cascode's gate voltage from its diode curve and body effect;
- each pair's source follows from its input's common-mode voltage and its gate-source voltage at its current density and source voltage, and each stage's gain is g_m·(R_L ∥ 1/g_ds);
- the low-gain ratio is that of each stage's output resistance with and without the two shunt segments, taken over A2 to A4;
- the band limit is the -3 dB frequency of the poles at `det` and at each stage output. A node's capacitance is the next stage's gate capacitance, the next stage's gate-drain overlap (0.43 fF per µm of width, from an ac probe of a 40 µm / 2 µm device at tt) times that stage's gain at the node's own frequency, the stage's own overlap, the band-limit capacitors on A4's outputs, and an allowance for junctions, resistor bodies and wiring. The allowance is 75 fF on the outputs of A2 to A4, which ngspice found beside the capacitors on A4's output of a sized schematic at ff_hot, 20 fF on A1's outputs, and 55 fF on `det`, which also holds the detector cascode's drain (Runs, section Baseband chain sizing);
- `det_tau_ns` and `first_tau_ns` are the time constants of the poles at `det` and at A1's outputs;
- the chain noise is that of A1's pair and loads and of A2's, referred to `det` − `ref` as A/f + B;
- the headroom table lists the drain-source voltage of every pair, cascode and tail, with the whole offset-loop tail on one detector load, which lowers A1's input.

| limit | held at |
|---|---|
| chain gain | at least 60 dB from `det` − `ref` to `outp` − `outn` at every corner (own row chain_gain) |
| headroom | at least 4 U_T, or v_dsat where larger, on every pair, cascode and tail at every corner |
| band limit | at least 200 kHz at every corner, the top of the NEP band |
| `det` time constant | at most 15 ns at every corner, so that the rx bench's 200 ns burst settles |
| A1 output time constant | at most 25 ns at every corner, because A1's overlap couples it back to `det` and leaves a slow tail on the burst |
| chain noise | at most a fifth of the detector's noise power over 1 kHz to the band limit, at every corner |

#### Choice of the receiver

The detectors within their limits are short-listed, three for each 2 µA of detector current at ff_hot, those with the best s/σ at tt from their own noise over 1 kHz to 300 kHz. Each is given the chains that hold every chain limit, from the least current upward wherever s/σ at tt rises, and each pair of detector and chain is a receiver. For a receiver, s is the step of -40 dBm at `det` (the responsivity times 100 nW) and σ the rms noise of detector and chain referred to `det` from 1 kHz to the band limit.

Both threshold margins of 3.5 σ at tt need s/σ of 9.75, with the baseline shift of a 1.1 kHz loop corner over a 120 µs pattern. Among the receivers within 187.7 µA at ff_hot (the specification's 200 µA less the budget of the blocks not yet sized), the sizer takes the least supply current at ff_hot that reaches it. Where none does, it takes the knee of the front, the least current whose s/σ at tt lies within 10 % of the best. `bin/wake size --ceiling N` replaces the 187.7 µA by N µA. Flicker noise, whose input-referred density falls only with gate area, sets a floor that more current does not lower, so the front flattens. The report prints the front of s/σ at tt and at the worst corner against supply current at ff_hot, and states which rule chose the point.

### Link equations

`lib/wake/loop.tcl` holds the offset loop's discrete model: every period the hold takes C_a/(C_a + C_h) of the chain output, and every 32nd period a transfer moves k of the held error. It gives f_HP as the -3 dB point of that loop's high-pass with the hold, computed at the transfer rate, the settle count of the low-gain loop with its output clipped, the picks of each figure over the corners and the loop's refusals (f_HP outside 0.5 kHz to 2.1 kHz, k or k_s of 1 or more at the corner of the greatest A·G_OF, an averaging pole under 5 f_HP, an A·G_OF spread over 2:1, an A_OF range under 60 mV), and the side of a square MIM plate. The sizer does not call it yet, because the loop is not in the cell (`todo:offset-loop`).

`lib/wake/link.tcl` holds the relations of the link budget and the offset loop. The square law takes g_m2nd as half the second derivative of the drain current in the gate voltage and the gate amplitude as an rms value, so each device adds g_m2nd·V_rms² to the DC drain current and the output is the load impedance times the sum over the devices. The sensitivity is P_sen = NEP + 10 log √BW + SNR_min, with the NEP converted from W/√Hz to dBm/√Hz, as in the D-band transceiver paper, Section III. The path loss is the Friis free-space loss, and the transmit power that a link needs is the sensitivity plus the path loss less both antenna gains. The offset loop's corner is 1/(2πRC) for a plain RC, and for the switched-capacitor loop k·f_clk/(2π·32) with k = A·G_OF·C_s/C_int, beside the exact -3 dB point of the sampled high-pass, which is 11 % lower at k = 0.28. A distance, bandwidth, resistance, capacitance or power that is not a positive number is an error.

`tests/link.test` reproduces the printed figures of both documents from their inputs in `tests/fixtures/papers.csv`: -12.7 dBm from 95.9 pW/√Hz, 2 GHz and 11 dB, 41.4 dB at 0.02 m and 140 GHz, -13.3 dBm with 21 dBi antennas, and 430 kHz from the receiver slides' 74 kΩ and 5 pF.

## Testbenches

The decks in `benches/` are run by signoff on the extracted cell at every corner.

| bench | figures | method |
|---|---|---|
| `dc` | `idd_ua`, `det_ua`, `reference_ua`, `mirror_error_pct`, `tail1_ua` to `tail4_ua`, `tail1_error_pct` to `tail4_error_pct`, `vg_mv`, `vc_mv`, `det_v` | operating point with `settle` low, with copies of the loads and the bias resistor held at the cell's node voltages |
| `rx` | `responsivity_vpw`, `responsivity_off_vpw`, `settling_pct`, `pin_nw`, `responsivity_short_vpw`, `short_error_pct`, `preset_na` | a 500 ns burst at 24.5 MHz, then one 2.45 GHz transient of a 5 ns lead-in and a 100 ns burst from a preset state, at the nulled chain output |
| `rx` | `null_mv`, `null_na`, `chain_gain_db`, `output_noise_mv` | null search, then ac and noise from 1 kHz to 10 MHz |
| `rx`, through `benches/post.tcl` | `nep_pw`, `nep_10k_pw`, `nep_200k_pw`, `sensitivity_dbm`, `band_khz`, `sigma_uv`, `step_uv`, `s_sigma` | from the gain and noise spectra |
| `rx`, through `benches/post.tcl` | `responsivity_error_pct` | the responsivity against the prediction in `design/sizing.csv` for `SIGNOFF_CORNER` |

The dc bench takes the detector current from a copy of the `det` load, the reference current from a copy of the bias resistor, and each tail current of the chain from copies of its stage's two loads at `o1p` and `o1n` (A1) to `outp` and `outn` (A4). The fourth stage's loads also feed the gate leakage of the band-limit capacitors on `outp` and `outn`, 0.8 % of that tail at ff_hot on the schematic in `tests/dc.test`, so copies of those capacitors are subtracted. Each mirror error is taken against the tail's design ratio to the reference current, its width against the bias diode's (1.2 for A1, 0.4 for A2 to A4). `tests/dc.test` holds every copy and every ratio equal to `design/wakeup_fe.spice` and the copy-based currents within 0.5 % of ammeters in the schematic at ff_hot, so a sizing that changes a load, a capacitor or a tail needs the bench edited too.

Responsivity is the rise of the mean of v(`ref`) − v(`det`) over the last 40 ns of a burst of -40 dBm available power from its quiet operating point, divided by that power. A1's gates on `det` and `ref` slow that rise, and their gate-drain overlap couples `det` to A1's outputs, whose own time constant leaves a slow tail, so a burst from the quiet state needed over 200 ns to settle on the extraction (Runs, section Baseband chain sizing). The deck therefore runs the 24.5 MHz short form first (500 ns, mean over the last five periods), finds the rise per nanoampere drawn from `det` from two operating points, and starts the 2.45 GHz transient with that rise's current drawn from `det` by a bench source (`preset_na`). At the end of a 5 ns lead-in the source is switched off as the carrier starts, so that only the short form's error and a short dip are left to settle. `responsivity_off_vpw` is the drift over the lead-in, which the own row carrier_off holds within ±10 V/W. `settling_pct` is the rise over the burst's last 20 ns against the 20 ns before, as a share of the whole rise, and the own row burst_settling holds it within ±0.05 %. The sizer holds `det`'s time constant at 15 ns and that of A1's outputs at 25 ns, so that a 100 ns burst settles. The transients run under the KLU solver, which halved their CPU time with the same figures at tt and ff_hot (Runs, section Solver levers of the rx bench), and the ac and noise runs under Sparse, because ngspice 45 has no `.noise` under KLU.

The extracted cell idles with 0.16 mV to 0.48 mV between `ref` and `det`, which the chain's 60 dB would turn into a compressed A4. Before any analysis the deck therefore searches for the bench current into `det` that nulls v(`outp`) − v(`outn`), and holds it for every analysis through 1 TΩ from an ideal source. The search steps out from zero by 2 nA, doubling each step up to 64 nA, until the output changes sign, then closes the bracket by secant steps, or by halving where the chain is compressed at both ends, so that no operating point drives the chain far into compression. It stops below 10 µV or after 40 steps. Steps of at most 2 nA, as first tried, fell short of the halved loads of the fault load_halved at ff_hot, which need about 45 nA. The held current is pure DC, so it does not act on the gain or the noise. A servo loop in the netlist was tried first and was dropped, because its operating point needed gmin stepping with singular matrices and, under Sparse at ss_cold, fell back to a transient operating point that stopped 0.3 mV off the null. `settle` is tied low.

For the noise figures the deck injects an AC test current into `det` and takes the gain A(f) = (v(`outp`) − v(`outn`)) / (v(`det`) − v(`ref`)), whose value at 10 kHz is `chain_gain_db`, and runs `.noise` on v(`outp`, `outn`). Both sweeps take 50 points a decade over whole decades, because ac and noise place the points of any other decade sweep at different frequencies. The post script reads both spectra and the responsivity from the run folder.

| figure | definition |
|---|---|
| `nep_pw` | power average over 10 kHz to 200 kHz of NEP(f) = √S_out(f) / (\|A(f)\|·R_v) |
| `sensitivity_dbm` | from `nep_pw` with a 200 kHz bandwidth and an SNR_min of 11 dB |
| `band_khz` | first frequency above 10 kHz where \|A\| falls 3 dB below its value at 10 kHz |
| `sigma_uv` | rms noise referred to `det`, √(∫ S_out/\|A\|² df) from 1 kHz to the band limit, as the sizer takes it |
| `step_uv` | the -40 dBm step at `det`, s = R_v · 100 nW |
| `s_sigma` | s / σ |

The script fails on a missing file, a line that does not parse, spectra on different frequencies, data that do not cover a band, a responsivity that is not positive, a chain output more than 0.1 mV off its null, a gain whose real part at 10 kHz is not positive, and a gain that stays within 3 dB of its 10 kHz value to the end of the sweep.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which runs the PDK's DRC and LVS, extracts parasitics, simulates the testbenches on the extracted netlist at every corner of the specification and holds each figure against `signoff/wakeup_fe.limits.toml`. The limits file is a copy of the locked specification and is never edited. The last line of a run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason.

## Tools

| tool | version seen | note |
|---|---|---|
| ngspice | 45 | Debian serves 44.2, which `.ci/run` installs only where no ngspice is present |
| KLayout | 0.30.8 | PCells need `KLAYOUT_PATH` set to the PDK's klayout folder, which the Makefile does |
| tclsh | 8.6 with tcllib | |
| Magic, Netgen | 8.3, 1.5 | used by `signoff` |
