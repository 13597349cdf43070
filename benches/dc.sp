* wakeup_fe supply current, detector and tail mirror errors
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn 0 wakeup_fe

* copies of the loads and of the bias resistor at the cell's own node voltages, so that their
* currents are the detector, tail and reference currents; their own supply keeps them out of idd
vcopy copy 0 {vdd}
vcopy_det copy det_top 0
xcopy_det1 det_top det_mid 0 rhigh w=1u l=12u
xcopy_det2 det_mid det_end 0 rhigh w=1u l=12u
ecopy_det det_end 0 xdut.det 0 1
vcopy_ref copy ref_top 0
xcopy_ref1 ref_top ref_1 0 rhigh w=0.5u l=14.9u
xcopy_ref2 ref_1 ref_end 0 rhigh w=0.5u l=14.9u
ecopy_ref ref_end 0 xdut.vc 0 1

* first stage loads
vcopy_o1p copy o1p_top 0
xcopy_o1p1 o1p_top o1p_1 0 rhigh w=0.5u l=49.5u
xcopy_o1p2 o1p_1 o1p_end 0 rhigh w=0.5u l=49.5u
ecopy_o1p o1p_end 0 xdut.o1p 0 1
vcopy_o1n copy o1n_top 0
xcopy_o1n1 o1n_top o1n_1 0 rhigh w=0.5u l=49.5u
xcopy_o1n2 o1n_1 o1n_end 0 rhigh w=0.5u l=49.5u
ecopy_o1n o1n_end 0 xdut.o1n 0 1

* second to fourth stage loads
vcopy_o2p copy o2p_top 0
xcopy_o2p1 o2p_top o2p_1 0 rhigh w=0.5u l=66u
xcopy_o2p2 o2p_1 o2p_2 0 rhigh w=0.5u l=66u
xcopy_o2p3 o2p_2 o2p_end 0 rhigh w=0.5u l=66u
ecopy_o2p o2p_end 0 xdut.o2p 0 1
vcopy_o2n copy o2n_top 0
xcopy_o2n1 o2n_top o2n_1 0 rhigh w=0.5u l=66u
xcopy_o2n2 o2n_1 o2n_2 0 rhigh w=0.5u l=66u
xcopy_o2n3 o2n_2 o2n_end 0 rhigh w=0.5u l=66u
ecopy_o2n o2n_end 0 xdut.o2n 0 1
vcopy_o3p copy o3p_top 0
xcopy_o3p1 o3p_top o3p_1 0 rhigh w=0.5u l=66u
xcopy_o3p2 o3p_1 o3p_2 0 rhigh w=0.5u l=66u
xcopy_o3p3 o3p_2 o3p_end 0 rhigh w=0.5u l=66u
ecopy_o3p o3p_end 0 xdut.o3p 0 1
vcopy_o3n copy o3n_top 0
xcopy_o3n1 o3n_top o3n_1 0 rhigh w=0.5u l=66u
xcopy_o3n2 o3n_1 o3n_2 0 rhigh w=0.5u l=66u
xcopy_o3n3 o3n_2 o3n_end 0 rhigh w=0.5u l=66u
ecopy_o3n o3n_end 0 xdut.o3n 0 1
vcopy_outp copy outp_top 0
xcopy_outp1 outp_top outp_1 0 rhigh w=0.5u l=66u
xcopy_outp2 outp_1 outp_2 0 rhigh w=0.5u l=66u
xcopy_outp3 outp_2 outp_end 0 rhigh w=0.5u l=66u
ecopy_outp outp_end 0 xdut.outp 0 1
vcopy_outn copy outn_top 0
xcopy_outn1 outn_top outn_1 0 rhigh w=0.5u l=66u
xcopy_outn2 outn_1 outn_2 0 rhigh w=0.5u l=66u
xcopy_outn3 outn_2 outn_end 0 rhigh w=0.5u l=66u
ecopy_outn outn_end 0 xdut.outn 0 1

* copies of the band-limit capacitors on outp and outn, whose gate leakage the fourth stage's
* loads also carry (0.8 % of its tail at ff_hot on the schematic)
ecap_outp outp_cap 0 xdut.outp 0 1
vcap_outp outp_cap outp_gate 0
xcap_outp 0 outp_gate 0 0 sg13_lv_nmos w=5u l=8u ng=1 m=2
ecap_outn outn_cap 0 xdut.outn 0 1
vcap_outn outn_cap outn_gate 0
xcap_outn 0 outn_gate 0 0 sg13_lv_nmos w=5u l=8u ng=1 m=2

.control
set num_threads=1
* design ratios to the reference current
let det_ratio = 2
let tail1_ratio = 0.25
let tail2_ratio = 0.125
let tail3_ratio = 0.125
let tail4_ratio = 0.125

op
let idd_ua = -i(vdd)*1e6
let det_ua = i(vcopy_det)*1e6
let reference_ua = i(vcopy_ref)*1e6
let mirror_error_pct = 100 * (det_ua / (det_ratio * reference_ua) - 1)
let tail1_ua = (i(vcopy_o1p) + i(vcopy_o1n))*1e6
let tail2_ua = (i(vcopy_o2p) + i(vcopy_o2n))*1e6
let tail3_ua = (i(vcopy_o3p) + i(vcopy_o3n))*1e6
let tail4_ua = (i(vcopy_outp) + i(vcopy_outn) - i(vcap_outp) - i(vcap_outn))*1e6
let tail1_error_pct = 100 * (tail1_ua / (tail1_ratio * reference_ua) - 1)
let tail2_error_pct = 100 * (tail2_ua / (tail2_ratio * reference_ua) - 1)
let tail3_error_pct = 100 * (tail3_ua / (tail3_ratio * reference_ua) - 1)
let tail4_error_pct = 100 * (tail4_ua / (tail4_ratio * reference_ua) - 1)
let vg_mv = v(xdut.vg)*1e3
let vc_mv = v(xdut.vc)*1e3
let det_v = v(xdut.det)
echo "idd_ua = $&idd_ua"
echo "det_ua = $&det_ua"
echo "reference_ua = $&reference_ua"
echo "mirror_error_pct = $&mirror_error_pct"
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "tail3_ua = $&tail3_ua"
echo "tail4_ua = $&tail4_ua"
echo "tail1_error_pct = $&tail1_error_pct"
echo "tail2_error_pct = $&tail2_error_pct"
echo "tail3_error_pct = $&tail3_error_pct"
echo "tail4_error_pct = $&tail4_error_pct"
echo "vg_mv = $&vg_mv"
echo "vc_mv = $&vc_mv"
echo "det_v = $&det_v"
.endc
.end
