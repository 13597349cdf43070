* wakeup_fe responsivity, -40 dBm available from two antiphase 50 ohm halves
.param pav = 100n
.param amp = {sqrt(200*pav)}
.param fc = 2.45g
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe
rsp sp rfp 50
vsp sp mid sin(0 {amp} {fc})
vsn mid sn sin(0 {amp} {fc})
rsn sn rfn 50
iinj 0 xdut.det dc 0 ac 1u
* at abstol=1e-14 the carrier-off run of the extracted cell took 12 Newton iterations a step at
* tt and ss_cold and ran past 30 minutes; 1e-12 gave the same responsivity to six digits
* (runs record, section Sized detector at 2cb8dbe)
.options reltol=1e-5 vntol=1e-9 abstol=1e-12
.control
set num_threads=1
let pav = 100n

* carrier on at 2.45 GHz, mean over the last 200 ns of a 500 ns burst
tran 5p 500n 0 10p
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=300n to=500n
let pin = (v(rfp) - v(rfn)) * i(vsp)
meas tran pin_w avg pin from=300n to=500n
let responsivity_vpw = (vd1 - vd0) / pav
let pin_nw = -pin_w * 1e9
echo "responsivity_vpw = $&responsivity_vpw"
set full = $&responsivity_vpw
echo "pin_nw = $&pin_nw"

* carrier off, same run: any rise here is simulator noise or drift
alterparam amp = 0
reset
tran 5p 500n 0 10p
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=300n to=500n
let responsivity_off_vpw = (vd1 - vd0) / pav
echo "responsivity_off_vpw = $&responsivity_off_vpw"

* short form for the co-simulation, 24.5 MHz, mean over the last five periods
alterparam amp = {sqrt(200*100n)}
alterparam fc = 24.5meg
reset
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
