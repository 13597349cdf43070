* wakeup_fe with a clocked sample-and-latch stand-in on det and ref, ten 800 kHz periods
.param ofs = 0.05u
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe

* carrier sources at zero amplitude
rsp sp rfp 50
vsp sp mid 0
vsn mid sn 0
rsn sn rfn 50

* clock phases, tracking in the first half period, latch fires 5 ns after the hold
vtrack track 0 pulse({vdd} 0 624n 1n 1n 624n 1.25u)
vtrackb trackb 0 pulse(0 {vdd} 624n 1n 1n 624n 1.25u)
vclk clk 0 pulse(0 {vdd} 630n 1n 1n 613n 1.25u)

* planted offset on det, its sign turned every period
iofs 0 xdut.det pulse({-ofs} {ofs} 300n 1n 1n 1249n 2.5u)

* sampling switches and hold capacitors
xsdn xdut.det track hold_det 0 sg13_lv_nmos w=1u l=0.13u
xsdp xdut.det trackb hold_det vdd sg13_lv_pmos w=2u l=0.13u
xsrn xdut.ref track hold_ref 0 sg13_lv_nmos w=1u l=0.13u
xsrp xdut.ref trackb hold_ref vdd sg13_lv_pmos w=2u l=0.13u
xcd hold_det 0 cap_cmim w=8u l=8u
xcr hold_ref 0 cap_cmim w=8u l=8u

* strongarm latch, outn falls when det is above ref
xtail tail clk 0 0 sg13_lv_nmos w=2u l=0.13u
xinp sidep hold_det tail 0 sg13_lv_nmos w=2u l=0.13u
xinn siden hold_ref tail 0 sg13_lv_nmos w=2u l=0.13u
xcnp outn outp sidep 0 sg13_lv_nmos w=1u l=0.13u
xcnn outp outn siden 0 sg13_lv_nmos w=1u l=0.13u
xcpp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xcpn outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xron outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrop outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsp sidep clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn siden clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters, q is high while the latch holds det above ref
* outn and outp drive only inverters, and q is read before the reset. An SR latch on them loaded
* the two sides unequally by its state and gave the latch a few mV of hysteresis.
xqp q outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xqn q outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbp qb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn qb outp 0 0 sg13_lv_nmos w=0.5u l=0.13u

.options reltol=1e-3 vntol=1e-9 abstol=1e-12
.control
set num_threads=1
tran 10n 12.5u
rusage trantime traniter tranpoints accept rejected tranloadtime tranfactortime transolvetime
let timepoints = length(time)
echo "timepoints = $&timepoints"

* one decision a period, read about 35 ns before the latch resets
let held = v(hold_det) - v(hold_ref)
let period = 0
let right = 0
while period < 10
  let at = period * 1.25u + 1.21u
  meas tran q_now find v(q) at=$&at
  meas tran held_now find held at=$&at
  let held_mv = held_now * 1000
  let wanted = (period % 2) eq 0
  let right = right + ((q_now gt 0.6) eq wanted)
  echo "q_$&period = $&q_now"
  echo "held_mv_$&period = $&held_mv"
  let period = period + 1
end
echo "decisions_right = $&right"

meas tran q_max max v(q) from=1.25u to=12.5u
meas tran q_min min v(q) from=1.25u to=12.5u
meas tran outn_min min v(outn) from=1.25u to=12.5u
meas tran outp_min min v(outp) from=1.25u to=12.5u
let q_swing = q_max - q_min
echo "q_swing = $&q_swing"
.endc
.end
