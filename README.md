# nougat-wake

nougat-wake is an always-on 2.45 GHz wake-up receiver front end on IHP SG13G2, built from `sg13_lv_nmos` and `sg13_lv_pmos` devices with rppd and rhigh resistors at 1.2 V. An on-off keyed carrier is detected by a differential common-source pair through its square law, and the rise of the detector output against a matched replica is the received signal. The baseband gain chain, the offset loop, the latch and the correlator that complete the receiver are still to be built, and `signoff/pending` lists them.

The cell `wakeup_fe` is described in `design/wakeup_fe.spice`. Its layout is generated from that netlist by KLayout Python scripts in `layout/`, which place the PDK's SG13_dev PCells. The testbenches in `benches/` are plain ngspice decks.

## Commands

| command | does |
|---|---|
| `make` | builds every netlist and layout from source into `build/` |
| `make test` | runs the tests and prints `N passed, N failed` |
| `make signoff` | runs `signoff run signoff/wakeup_fe.toml` on what `make` built |

`PDK_ROOT` must point at the process kits. `.ci/run` installs what is missing, runs `make test`, builds everything, runs sign-off whole and prints the open list.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which runs the PDK's DRC and LVS, extracts parasitics, simulates the testbenches on the extracted netlist at every corner of the specification and holds each figure against `signoff/wakeup_fe.limits.toml`. The limits file is a copy of the locked specification and is never edited. The last line of a run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason.

## Tools

| tool | version seen | note |
|---|---|---|
| ngspice | 45 | Debian serves 44.2, which `.ci/run` installs only where no ngspice is present |
| KLayout | 0.30.8 | PCells need `KLAYOUT_PATH` set to the PDK's klayout folder, which the Makefile does |
| tclsh | 8.6 with tcllib | |
| Magic, Netgen | 8.3, 1.5 | used by `signoff` |
