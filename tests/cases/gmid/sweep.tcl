# one device at vds 0.6 V, drain current 1 uA/V2 times (vgs + 0.2 V) squared
lassign $argv folder scale mode
file mkdir $folder
if {$mode eq "missing"} {
    exit 0
}
set device sg13_lv_nmos
set variables {gm gds cgg cgsol cgdol vth vdss sfl sid}
if {$mode eq "no-column"} {
    set variables [lrange $variables 0 end-1]
}
set names [list v-sweep i(vm0_0)]
foreach var $variables {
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
    if {$k == 60} {
        switch -- $mode {
            short-row { set row [lrange $row 0 end-1] }
            negative-current { lset row 1 [expr {-$current}] }
            off-grid { lset row 0 [expr {$gate + 0.002}] }
            not-finite { lset row 3 nan }
        }
    }
    if {$mode eq "no-column"} {
        set row [lrange $row 0 end-1]
    }
    puts $out [join $row " "]
}
close $out
