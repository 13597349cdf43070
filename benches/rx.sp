* wakeup_fe responsivity and baseband chain, -40 dBm available from two antiphase 50 ohm halves
.param pav = 100n
.param amp = {sqrt(200*pav)}
.param fc = 24.5meg
.param lead = 0
.param preset = 0
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn 0 wakeup_fe
rsp sp rfp 50
vsp sp mid sin(0 {amp} {fc} {lead})
vsn mid sn sin(0 {amp} {fc} {lead})
rsn sn rfn 50
iinj 0 xdut.det dc 0 ac 1u

* output null
* the cell idles with up to 0.5 mV between ref and det, which would compress A4, so the deck finds
* the drive that nulls outp - outn and holds it through 1 TOhm into det
vhold drive 0 0
rnull drive xdut.det 1t noisy=0

* carrier preset
* a current drawn from det in place of the carrier's own until the carrier starts, so that the
* 2.45 GHz burst begins near its settled state
ipreset xdut.det 0 pwl(0 {preset} {lead + 1p} {preset} {lead + 11p} 0)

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

* null search
* The drive steps out from zero, at most 2 nA into det at first and twice as far at each step (up
* to 64 nA), until the output changes sign, and then closes the bracket by secant steps, or by
* halving where a chain compressed at both ends gives the secant no slope. No operating point
* then drives the chain far into compression. A servo loop in the netlist, or a search that
* started from 100 nA either way, left ngspice's operating points to gmin stepping with singular
* matrices, and secant steps of at most 2 nA fell short on the halved loads at ff_hot.
let drive = 0
let limit = 2e3
let negative = 0
let positive = 0
let negative_output = 0
let positive_output = 0
let below = 0
let above = 0
repeat 40
  alter @vhold[dc] = drive
  op
  let output = v(xdut.outp) - v(xdut.outn)
  set output = $&output
  destroy all
  if abs($output) < 1e-5
    break
  end
  if $output > 0
    let positive = drive
    let positive_output = $output
    let above = 1
  else
    let negative = drive
    let negative_output = $output
    let below = 1
  end
  if above * below > 0
    let middle = (negative + positive) / 2
    let secant = negative - negative_output * (positive - negative) / (positive_output - negative_output)
    let drive = middle
    if abs(secant - middle) < 0.4 * abs(positive - negative)
      let drive = secant
    end
  else
    if above > 0
      let drive = drive - limit
    else
      let drive = drive + limit
    end
    let limit = limit * 2
    if limit > 64e3
      let limit = 64e3
    end
  end
end
alter @vhold[dc] = drive

* quiet state, and the rise of v(ref) - v(det) per nanoampere drawn from det
op
let quiet = v(xdut.ref) - v(xdut.det)
set quiet = $&quiet
destroy all
alter @vhold[dc] = drive - 1e3
op
let drawn = v(xdut.ref) - v(xdut.det)
let transfer = (drawn - $quiet) / 1n
set transfer = $&transfer
destroy all
alter @vhold[dc] = drive

* short form for the co-simulation, 24.5 MHz, mean over the last five periods
tran 500p 500n 0 1n
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=295.918n to=500n
let responsivity_short_vpw = (vd1 - vd0) / pav
set short = $&responsivity_short_vpw
echo "responsivity_short_vpw = $&responsivity_short_vpw"
let preset = responsivity_short_vpw * pav / $transfer
set preset = $&preset

* 2.45 GHz: a 5 ns lead-in at the preset, then a 100 ns burst whose mean is taken over its last
* 40 ns (98 carrier periods). The preset leaves the short form's error and a dip at the burst's
* start of about a tenth of the rise to settle, which took about 60 ns at ss_cold on the
* extraction with wire resistance (runs record, section Baseband chain sizing).
alterparam fc = 2.45g
alterparam lead = 5n
alterparam preset = $preset
reset
option klu
alter @vhold[dc] = drive
tran 5p 105n 0 10p
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd_lead avg vd from=2.5n to=5n
meas tran vd_early avg vd from=65n to=85n
meas tran vd_late avg vd from=85n to=105n
let pin = (v(rfp) - v(rfn)) * i(vsp)
meas tran pin_w avg pin from=65n to=105n
let rise = (vd_early + vd_late) / 2 - $quiet
let responsivity_vpw = rise / pav
let responsivity_off_vpw = (vd_lead - vd0) / pav
let settling_pct = 100 * (vd_late - vd_early) / rise
let pin_nw = -pin_w * 1e9
let short_error_pct = 100 * ($short - responsivity_vpw) / responsivity_vpw
let preset_na = $preset * 1e9
echo "responsivity_vpw = $&responsivity_vpw"
echo "pin_nw = $&pin_nw"
echo "responsivity_off_vpw = $&responsivity_off_vpw"
echo "settling_pct = $&settling_pct"
echo "short_error_pct = $&short_error_pct"
echo "preset_na = $&preset_na"

* back to the quiet state
alterparam preset = 0
reset
alter @vhold[dc] = drive

* chain at the held null
option sparse
op
let null_mv = (v(xdut.outp) - v(xdut.outn)) * 1e3
let null_na = -i(vhold) * 1e9
echo "null_mv = $&null_mv"
echo "null_na = $&null_na"

* gain from a test current into det and the output noise, for benches/post.tcl; whole decades,
* because ac and noise place the points of any other decade sweep at different frequencies
ac dec 50 1k 10meg
let gain = (v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.ref))
let gain_db = db(gain)
meas ac gain_10k_db find gain_db at=10k
let chain_gain_db = gain_10k_db
echo "chain_gain_db = $&chain_gain_db"
wrdata rx_gain.dat gain
noise v(xdut.outp, xdut.outn) iinj dec 50 1k 10meg
let output_noise_mv = onoise_total * 1e3
echo "output_noise_mv = $&output_noise_mv"
* the spectrum plot sits just before the integrated one
setplot previous
wrdata rx_noise.dat onoise_spectrum
.endc
.end
