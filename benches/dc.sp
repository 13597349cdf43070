* wakeup_fe supply current and detector mirror error
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe

* copies of the det load and of the bias resistor at the cell's own node voltages, so that
* their currents are the detector current and the reference current; their own supply
* keeps them out of idd
vcopy copy 0 {vdd}
vcopy_det copy det_top 0
xcopy_det1 det_top det_mid 0 rhigh w=1u l=18u
xcopy_det2 det_mid det_end 0 rhigh w=1u l=18u
ecopy_det det_end 0 xdut.det 0 1
vcopy_ref copy ref_top 0
xcopy_ref1 ref_top ref_1 0 rhigh w=0.5u l=15.2u
xcopy_ref2 ref_1 ref_2 0 rhigh w=0.5u l=15.2u
xcopy_ref3 ref_2 ref_end 0 rhigh w=0.5u l=15.2u
ecopy_ref ref_end 0 xdut.vc 0 1

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let det_ua = i(vcopy_det)*1e6
let reference_ua = i(vcopy_ref)*1e6
* two detector devices, each the size of the bias diode
let mirror_error_pct = 100 * (det_ua / (2 * reference_ua) - 1)
let vg_mv = v(xdut.vg)*1e3
let vc_mv = v(xdut.vc)*1e3
let det_v = v(xdut.det)
echo "idd_ua = $&idd_ua"
echo "det_ua = $&det_ua"
echo "reference_ua = $&reference_ua"
echo "mirror_error_pct = $&mirror_error_pct"
echo "vg_mv = $&vg_mv"
echo "vc_mv = $&vc_mv"
echo "det_v = $&det_v"
.endc
.end
