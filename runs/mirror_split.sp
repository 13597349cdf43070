* mirror error of the cascoded detector split into its bias diode and gate leakage parts, ff_hot
* a flat copy of design/wakeup_fe.spice with ammeters in the pair's drains and the bias diode
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
vdd vdd 0 1.2
rsp sp rfp 50
vsp sp mid dc 0
vsn mid sn dc 0
rsn sn rfn 50
xm1 dp1 rfp 0 0 sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm2 dp2 rfn 0 0 sg13_lv_nmos w=50u l=0.5u ng=5 m=2
vdp1 dp dp1 0
vdp2 dp dp2 0
xm3 rp vg 0 0 sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm4 rp vg 0 0 sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xmb vgd vg 0 0 sg13_lv_nmos w=50u l=0.5u ng=5 m=2
vmb vg vgd 0
xmc1 det vc dp 0 sg13_lv_nmos w=40u l=2u ng=4 m=2
xmc3 ref vc rp 0 sg13_lv_nmos w=40u l=2u ng=4 m=2
xmcb vc vc vg 0 sg13_lv_nmos w=10u l=2u ng=1 m=4
xrl1a vdd det_a 0 rhigh w=1u l=11u
xrl1b det_a det 0 rhigh w=1u l=11u
xrl2a vdd ref_a 0 rhigh w=1u l=11u
xrl2b ref_a ref 0 rhigh w=1u l=11u
vref vdd vr 0
xrb1 vr vc_b1 0 rhigh w=0.5u l=12.5u
xrb2 vc_b1 vc_b2 0 rhigh w=0.5u l=12.5u
xrb3 vc_b2 vc_b3 0 rhigh w=0.5u l=12.5u
xrb4 vc_b3 vc 0 rhigh w=0.5u l=12.5u
xrt1 rfp vg 0 rppd w=4u l=0.5u
xrt2 rfn vg 0 rppd w=4u l=0.5u
xmc vdd vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=10
.control
set num_threads=1
op
let detector_ua = (i(vdp1) + i(vdp2)) * 1e6
let reference_ua = i(vref) * 1e6
let diode_ua = i(vmb) * 1e6
let mirror_error_pct = 100 * (detector_ua / (2 * reference_ua) - 1)
let diode_error_pct = 100 * (detector_ua / (2 * diode_ua) - 1)
echo "detector_ua = $&detector_ua"
echo "reference_ua = $&reference_ua"
echo "diode_ua = $&diode_ua"
echo "mirror_error_pct = $&mirror_error_pct"
echo "diode_error_pct = $&diode_error_pct"
let drain_offset_mv = (v(dp) - v(vg)) * 1e3
echo "drain_offset_mv = $&drain_offset_mv"
.endc
.end
