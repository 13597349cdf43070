package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules guard_ring.py]
set cases [file join $root tests cases guard_ring]
set build [file join $root build guard_ring]
file mkdir $build

if {![info exists env(KLAYOUT_PATH)] && [info exists env(PDK_ROOT)]} {
    set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}
set klayout klayout
if {[info exists env(KLAYOUT)]} {
    set klayout $env(KLAYOUT)
}

proc collect {channel} {
    set output [string trim [read $channel]]
    if {[catch {close $channel} message options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 [string trim "$output\n$message"]]
}

# klayout spends about 3 s starting up, so jobs run several at a time
proc batch {jobs} {
    set results {}
    set running {}
    foreach {name command} $jobs {
        # The kit's PCell library writes preprocessed modules under fixed names in
        # TMPDIR and deletes them again, so each job gets a folder of its own.
        set ::env(TMPDIR) [file join $::build tmp $name]
        file mkdir $::env(TMPDIR)
        if {[llength $running] >= 12} {
            set running [lassign $running first channel]
            dict set results $first [collect $channel]
        }
        if {[catch {open |[list {*}$command 2>@1] r} channel]} {
            dict set results $name [list -1 $channel]
        } else {
            lappend running $name $channel
        }
    }
    foreach {name channel} $running {
        dict set results $name [collect $channel]
    }
    return $results
}

# planted layouts
set drawn {
    good gap no_contacts outside broken_metal spacing_over spacing_under
    outside_first outside_second nested_inner_broken nested_outer_broken
    nested_metal_inside nested_contacts_inside pmos_outside no_nmos ntap_ring truncated
    poly_across point_corner metal_off_contacts metal_islands
}
set jobs {}
foreach name $drawn {
    file delete [file join $build $name.gds]
    lappend jobs $name [list $klayout -zz -r [file join $cases $name.py] \
        -rd out=[file join $build $name.gds]]
}
set drawing [batch $jobs]

# a stream header followed by garbage
set junk [open [file join $build junk.gds] wb]
puts -nonewline $junk [binary format Su3a* {6 2 600} "\xde\xad\xbe\xef garbled after the header"]
close $junk

# rule runs
set checks [list missing [file join $build absent.gds] junk [file join $build junk.gds] \
    real [file join $root build gds wakeup_fe.gds]]
foreach name $drawn {
    lappend checks $name [file join $build $name.gds]
}
set jobs {}
foreach {name gds} $checks {
    lappend jobs $name [list $klayout -zz -r $rule -rd gds=$gds]
}
dict set jobs real [list $klayout -zz -r $rule -rd gds=[dict get $checks real] -rd cell=wakeup_fe]
dict set jobs no_cell [list $klayout -zz -r $rule -rd gds=[dict get $checks good] -rd cell=absent]
dict set jobs no_input [list $klayout -zz -r $rule]
set verdicts [batch $jobs]

proc verdict {name} {
    if {[dict exists $::drawing $name]} {
        lassign [dict get $::drawing $name] status output
        if {$status != 0} {
            return [list draw failed $status $output]
        }
    }
    lassign [dict get $::verdicts $name] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(nmos at|guard ring:) }]
    if {$lines eq ""} {
        set lines [list $output]
    }
    return [list $status {*}$lines]
}

test guard_ring-good {device in a whole ring passes} -body {
    verdict good
} -result {0 {guard ring: pass, 0 of 1 nmos devices outside a good ring}}

test guard_ring-gap {gap in the ring fails} -body {
    verdict gap
} -result {1 {nmos at (1.030, 0.500) um: gap in ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-no-contacts {ring without contacts fails} -body {
    verdict no_contacts
} -result {1 {nmos at (1.030, 0.500) um: no contacts over a stretch of ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-outside {device beside its ring fails} -body {
    verdict outside
} -result {1 {nmos at (1.030, 0.500) um: no ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-broken-metal {Metal1 cut over a whole ring fails} -body {
    verdict broken_metal
} -result {1 {nmos at (1.030, 0.500) um: broken Metal1 over ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-spacing-over {contacts 0.70 um apart fail} -body {
    verdict spacing_over
} -result {1 {nmos at (1.030, 0.500) um: no contacts over a stretch of ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-spacing-under {contacts 0.66 um apart pass} -body {
    verdict spacing_under
} -result {0 {guard ring: pass, 0 of 1 nmos devices outside a good ring}}

test guard_ring-outside-first {first of two devices outside fails} -body {
    verdict outside_first
} -result {1 {nmos at (-6.970, 0.500) um: no ring} {guard ring: fail, 1 of 2 nmos devices outside a good ring}}

test guard_ring-outside-second {second of two devices outside fails} -body {
    verdict outside_second
} -result {1 {nmos at (9.030, 0.500) um: no ring} {guard ring: fail, 1 of 2 nmos devices outside a good ring}}

test guard_ring-nested-inner-broken {good outer ring passes a broken inner one} -body {
    verdict nested_inner_broken
} -result {0 {guard ring: pass, 0 of 1 nmos devices outside a good ring}}

test guard_ring-nested-outer-broken {good inner ring passes a broken outer one} -body {
    verdict nested_outer_broken
} -result {0 {guard ring: pass, 0 of 1 nmos devices outside a good ring}}

test guard_ring-nested-metal-inside {both rings bad, inner reason reported} -body {
    verdict nested_metal_inside
} -result {1 {nmos at (1.030, 0.500) um: broken Metal1 over ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-nested-contacts-inside {both rings bad, inner reason reported} -body {
    verdict nested_contacts_inside
} -result {1 {nmos at (1.030, 0.500) um: no contacts over a stretch of ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-pmos-outside {pmos without ptap ring is not counted} -body {
    verdict pmos_outside
} -result {0 {guard ring: pass, 0 of 1 nmos devices outside a good ring}}

test guard_ring-ntap-ring {ring without pSD is no ptap ring} -body {
    verdict ntap_ring
} -result {1 {nmos at (1.030, 0.500) um: no ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-poly-across {GatPoly across the ring leaves no tap under it} -body {
    verdict poly_across
} -result {1 {nmos at (1.030, 0.500) um: gap in ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-point-corner {sides that meet only at points are no ring} -body {
    verdict point_corner
} -result {1 {nmos at (1.030, 0.500) um: gap in ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-metal-off-contacts {Metal1 beside every contact fails} -body {
    verdict metal_off_contacts
} -result {1 {nmos at (1.030, 0.500) um: contacts off Metal1 over a stretch of ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-metal-islands {contacts under Metal1 islands apart from the loop fail} -body {
    verdict metal_islands
} -result {1 {nmos at (1.030, 0.500) um: contacts off Metal1 over a stretch of ring} {guard ring: fail, 1 of 1 nmos devices outside a good ring}}

test guard_ring-no-nmos {layout without nmos cannot be judged} -body {
    verdict no_nmos
} -result {2 {guard ring: cannot check: no nmos device in top}}

test guard_ring-missing {missing layout fails} -body {
    verdict missing
} -match glob -result {2 {guard ring: cannot check: no file */absent.gds}}

test guard_ring-truncated {truncated stream fails} -body {
    verdict truncated
} -match glob -result {2 {guard ring: cannot check: unreadable */truncated.gds: *}}

test guard_ring-junk {text in place of a stream fails} -body {
    verdict junk
} -match glob -result {2 {guard ring: cannot check: unreadable */junk.gds: *}}

test guard_ring-no-cell {missing top cell fails} -body {
    verdict no_cell
} -match glob -result {2 {guard ring: cannot check: no cell absent in */good.gds}}

test guard_ring-no-input {no layout argument fails} -body {
    verdict no_input
} -result {2 {guard ring: cannot check: no layout given (-rd gds=PATH)}}

test guard_ring-real {real layout passes} -body {
    verdict real
} -match glob -result {0 {guard ring: pass, 0 of * nmos devices outside a good ring}}

cleanupTests
