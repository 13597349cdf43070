* wakeup_fe supply current
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
