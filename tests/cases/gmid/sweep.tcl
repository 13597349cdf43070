# Writes the ngspice output of a one-device gm/ID sweep (length index 0, finger index 0,
# vds 0.6 V) in the form that wrdata gives, with a drain current of 1 uA/V^2 (vgs + 0.2 V)^2.
# Usage: tclsh sweep.tcl FOLDER GM_SCALE whole|short-row|missing

lassign $argv folder scale mode
file mkdir $folder
if {$mode eq "missing"} {
    exit 0
}
set device sg13_lv_nmos
set names [list v-sweep i(vm0_0)]
foreach var {gm gds cgg cgsol cgdol vth vdss sfl sid} {
    lappend names @n.xm0_0.n$device\[$var\]
}
set out [open [file join $folder sweep_0.6_0] w]
puts $out [join $names " "]
for {set k -1} {$k <= 121} {incr k} {
    set gate [expr {$k * 0.01}]
    set current [expr {1e-6 * ($gate + 0.2) ** 2}]
    set gm [expr {$scale * 2e-6 * ($gate + 0.2)}]
    set row [list $gate $current $gm [expr {0.02 * $current}] 2e-15 3e-16 4e-16 0.35 0.12 \
        [expr {1e-12 * $current}] [expr {4e-18 * $gm}]]
    if {$mode eq "short-row" && $k == 60} {
        set row [lrange $row 0 end-1]
    }
    puts $out [join $row " "]
}
close $out
