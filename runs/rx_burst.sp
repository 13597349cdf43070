* 500 ns bursts of the rx bench at dbee75c, with the means of shorter bursts
.param pav = 100n
.param amp = {sqrt(200*pav)}
.param fc = 2.45g
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe
rsp sp rfp 50
vsp sp mid sin(0 {amp} {fc})
vsn mid sn sin(0 {amp} {fc})
rsn sn rfn 50
.options reltol=1e-5 vntol=1e-9 abstol=1e-12
.control
set num_threads=1
let pav = 100n

* carrier on, as at dbee75c
tran 5p 500n 0 10p
rusage trantime traniter tranpoints
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=300n to=500n
let pin = (v(rfp) - v(rfn)) * i(vsp)
meas tran pin_w avg pin from=300n to=500n
let long_responsivity_vpw = (vd1 - vd0) / pav
let long_pin_nw = -pin_w * 1e9
echo "long_responsivity_vpw = $&long_responsivity_vpw"
echo "long_pin_nw = $&long_pin_nw"

* a burst of the given length, with the mean over its last 40 ns
foreach length 50 60 70 80 90 100 110 120 140 160 200 300 500
  let start = ($length - 40) * 1e-9
  let stop = $length * 1e-9
  meas tran vd_window avg vd from=$&start to=$&stop
  let window_vpw = (vd_window - vd0) / pav
  echo "burst_$length = $&window_vpw"
end

* carrier off, as at dbee75c
alterparam amp = 0
reset
tran 5p 500n 0 10p
rusage trantime traniter tranpoints
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=300n to=500n
let long_responsivity_off_vpw = (vd1 - vd0) / pav
echo "long_responsivity_off_vpw = $&long_responsivity_off_vpw"
.endc
.end
