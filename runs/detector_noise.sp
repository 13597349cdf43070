* detector output noise v(ref) - v(det), 10 kHz to 200 kHz, schematic at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/wakeup_fe.spice
vdd vdd 0 1.2
xdut vdd 0 rfp rfn wakeup_fe
rsp sp rfp 50
vsp sp mid dc 0 ac 1
vsn mid sn dc 0
rsn sn rfn 50
.control
set num_threads=1
noise v(xdut.ref,xdut.det) vsp dec 50 10k 200k
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
