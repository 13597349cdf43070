#!/bin/bash
set -eu

if [ $# -lt 2 ]; then
  echo "usage: $0 RUN_FOLDER OUT_FOLDER [JOBS]" >&2
  echo "RUN_FOLDER is one that signoff sim wrote for the standin bench, for example" >&2
  echo "  signoff sim runs/clocked_standin.toml standin --corner tt --out build/study/standin_tt" >&2
  echo "  $0 build/study/standin_tt/spec/standin/tt build/study/standin_tt_cost" >&2
  exit 2
fi
source=$(readlink -f "$1")
init=$(readlink -f "$source/../../../spice")
jobs=${3:-3}
if [ ! -f "$source/run.sp" ] || [ ! -f "$init/.spiceinit" ]; then
  echo "$source has no run.sp, or $init no .spiceinit" >&2
  exit 1
fi
mkdir -p "$2"
out=$(readlink -f "$2")
cp "$source/cells.spice" "$out/"

# stand-in, the deck as signoff wrote it with only its .options line changed
standin() {
  sed "/^\.options /{$2}" "$source/run.sp" > "$out/$1.sp"
}
standin standin_r3_sparse ''
standin standin_r3_klu 's/$/ klu/'
standin standin_r5_sparse 's/reltol=[^ ]*/reltol=1e-5/'
standin standin_r5_klu 's/reltol=[^ ]*/reltol=1e-5/;s/$/ klu/'
standin standin_r3_default_sparse 's/.*/.options reltol=1e-3/'
standin standin_r3_default_klu 's/.*/.options reltol=1e-3 klu/'
standin standin_r3_gear_sparse 's/$/ method=gear/'
standin standin_r3_gear_klu 's/$/ method=gear klu/'

# carrier on at 24.5 MHz, sources and step as in the rx bench's short form
carrier() {
  {
    sed '/^\.include cells\.spice$/q' "$source/run.sp"
    sed "s/OPTIONS/$2/" <<'EOF'
.param pav = 100n
.param amp = {sqrt(200*pav)}
.param fc = 24.5meg
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn wakeup_fe
rsp sp rfp 50
vsp sp mid sin(0 {amp} {fc})
vsn mid sn sin(0 {amp} {fc})
rsn sn rfn 50
.options OPTIONS
.control
set num_threads=1
let pav = 100n
tran 500p 2u 0 1n
rusage trantime traniter tranpoints accept rejected tranloadtime tranfactortime transolvetime
let timepoints = length(time)
echo "timepoints = $&timepoints"
let vd = v(xdut.ref) - v(xdut.det)
meas tran vd0 find vd at=0
meas tran vd1 avg vd from=1.795918u to=2u
let responsivity_short_vpw = (vd1 - vd0) / pav
echo "responsivity_short_vpw = $&responsivity_short_vpw"
.endc
EOF
    sed '1,/^\.endc$/d' "$source/run.sp"
  } > "$out/$1.sp"
}
carrier carrier_r5_sparse 'reltol=1e-5 vntol=1e-9 abstol=1e-12'
carrier carrier_r5_klu 'reltol=1e-5 vntol=1e-9 abstol=1e-12 klu'
carrier carrier_r3_sparse 'reltol=1e-3 vntol=1e-9 abstol=1e-12'
carrier carrier_r3_klu 'reltol=1e-3 vntol=1e-9 abstol=1e-12 klu'
carrier carrier_r3_gear_sparse 'reltol=1e-3 vntol=1e-9 abstol=1e-12 method=gear'
carrier carrier_r3_gear_klu 'reltol=1e-3 vntol=1e-9 abstol=1e-12 method=gear klu'

# at most JOBS ngspice runs at once, one thread each
cd "$out"
for deck in standin_*.sp carrier_*.sp; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
    wait -n || true
  done
  name=${deck%.sp}
  SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 /usr/bin/time -f "process %e %U %S" -o "$name.time" \
    ngspice -b "$deck" > "$name.log" 2>&1 &
done
wait

# table, CPU figures from ngspice's own count of processor time
failed=0
printf '%-26s %-7s %-7s %10s %10s %9s %9s %9s %9s %12s %9s %9s %9s %s\n' case reltol solver timepoints iterations rejected cpu_s load_s factor_s cpu_s_period ms_point user_s wall_s check
for deck in standin_*.sp carrier_*.sp; do
  name=${deck%.sp}
  log=$name.log
  reltol=$(sed -n 's/^\.options .*reltol=\([^ ]*\).*/\1/p' "$deck")
  solver=$(sed -n 's/^Using \(KLU\|SPARSE\).*/\1/p' "$log" | head -1)
  points=$(sed -n 's/^Transient timepoints = //p' "$log" | head -1)
  iterations=$(sed -n 's/^Transient iterations = //p' "$log" | head -1)
  rejected=$(sed -n 's/^Rejected timepoints = //p' "$log" | head -1)
  cpu=$(sed -n 's/^Transient analysis time = //p' "$log" | head -1)
  load=$(sed -n 's/^Transient load time = //p' "$log" | head -1)
  factor=$(sed -n 's/^Transient factor time = //p' "$log" | head -1)
  read -r _ wall user _ < "$name.time" || true
  case $name in
    standin_*)
      right=$(sed -n 's/^decisions_right = //p' "$log")
      swing=$(sed -n 's/^q_swing = //p' "$log")
      check="decisions_right=${right:-none} q_swing=${swing:-none}"
      [ "${right:-0}" = 10 ] || failed=1
      period=$(awk -v c="${cpu:-0}" 'BEGIN { printf "%.3f", c / 10 }') ;;
    *)
      value=$(sed -n 's/^responsivity_short_vpw = //p' "$log")
      check="responsivity_short_vpw=${value:-none}"
      [ -n "$value" ] || failed=1
      period=- ;;
  esac
  if [ -z "$cpu" ] || grep -q -E '^(Error|Fatal)|Timestep too small|simulation\(s\) aborted' "$log"; then
    failed=1
    check="$check ngspice-failed"
  fi
  perpoint=$(awk -v c="${cpu:-0}" -v p="${points:-1}" 'BEGIN { printf "%.2f", 1000 * c / p }')
  printf '%-26s %-7s %-7s %10s %10s %9s %9s %9.2f %9.2f %12s %9s %9s %9s %s\n' "$name" "$reltol" "$solver" "$points" "$iterations" \
    "$rejected" "$cpu" "${load:-0}" "${factor:-0}" "$period" "$perpoint" "$user" "$wall" "$check"
done
exit $failed
