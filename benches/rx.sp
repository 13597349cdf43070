* wakeup_fe responsivity, -40 dBm available from two antiphase 50 ohm halves
.param pav = 100n
.param amp = {sqrt(200*pav)}
.param fc = 2.45g
.param lead = 10n
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe
rsp sp rfp 50
vsp sp mid sin(0 {amp} {fc} {lead})
vsn mid sn sin(0 {amp} {fc} {lead})
rsn sn rfn 50
iinj 0 xdut.det dc 0 ac 1u
* at abstol=1e-14 the carrier-off run of the extracted cell took 12 Newton iterations a step at
* tt and ss_cold and ran past 30 minutes; 1e-12 gave the same responsivity to six digits
* (runs record, section Sized detector at 2cb8dbe)
.options reltol=1e-5 vntol=1e-9 abstol=1e-12
.control
set num_threads=1
* KLU halves the transients' CPU time and gives their figures to six digits (runs record, section
* Solver levers of the rx bench); reset brings back Sparse, and ngspice 45 has no .noise under KLU
option klu
let pav = 100n

* quiet lead-in, then a 100 ns burst at 2.45 GHz, whose mean is taken over its last 40 ns (98
* carrier periods); the 500 ns bursts of dbee75c gave the same figures within 0.02 % at every
* corner (runs record, section Short carrier burst)
tran 5p 110n 0 10p
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd_quiet avg vd from=5n to=10n
meas tran vd_early avg vd from=70n to=90n
meas tran vd_late avg vd from=90n to=110n
let pin = (v(rfp) - v(rfn)) * i(vsp)
meas tran pin_w avg pin from=70n to=110n
let rise = (vd_early + vd_late) / 2 - vd_quiet
let responsivity_vpw = rise / pav
let responsivity_off_vpw = (vd_quiet - vd0) / pav
let settling_pct = 100 * (vd_late - vd_early) / rise
let pin_nw = -pin_w * 1e9
echo "responsivity_vpw = $&responsivity_vpw"
set full = $&responsivity_vpw
echo "pin_nw = $&pin_nw"
echo "responsivity_off_vpw = $&responsivity_off_vpw"
echo "settling_pct = $&settling_pct"

* short form for the co-simulation, 24.5 MHz, mean over the last five periods
alterparam fc = 24.5meg
alterparam lead = 0
reset
option klu
tran 500p 500n 0 1n
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=295.918n to=500n
let responsivity_short_vpw = (vd1 - vd0) / pav
echo "responsivity_short_vpw = $&responsivity_short_vpw"
let short_error_pct = 100 * (responsivity_short_vpw - $full) / $full
echo "short_error_pct = $&short_error_pct"

* gain from a test current into det and the output noise, for benches/post.tcl
* the output is det - ref until the baseband chain exists
* linear sweeps, because a decade sweep puts ac and noise points at different frequencies
option sparse
ac lin 96 10k 200k
let gain = (v(xdut.det) - v(xdut.ref)) / v(xdut.det)
wrdata rx_gain.dat gain
noise v(xdut.det, xdut.ref) iinj lin 96 10k 200k
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
* the spectrum plot sits just before the integrated one
setplot previous
wrdata rx_noise.dat onoise_spectrum
.endc
.end
