package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build dc_tests]
file delete -force $work
file mkdir $work

source [file join $root tests cases benches.tcl]

# name, nodes, model and parameters of each device line; the model is the last word without '='
proc elements {text} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^[xvei]} [lindex $words 0]]} continue
        set plain [lsearch -all -inline -not -glob $words *=*]
        set parameters {}
        foreach word [lsearch -all -inline -glob $words *=*] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        dict set result [lindex $plain 0] [dict create nodes [lrange $plain 1 end-1] model [lindex $plain end] \
            parameters $parameters]
    }
    return $result
}

proc resistors {devices} {
    return [dict filter $devices script {name device} {
        expr {[dict get $device model] in {rhigh rppd}}
    }]
}

# series resistors from one node to another through nodes that nothing else touches; exactly one path
proc chain {devices from to} {
    set paths {}
    set stack [list [list $from {}]]
    while {[llength $stack] > 0} {
        set stack [lassign $stack top]
        lassign $top node path
        dict for {name device} [resistors $devices] {
            if {$name in $path} continue
            lassign [dict get $device nodes] first second
            if {$first eq $node} {
                set next $second
            } elseif {$second eq $node} {
                set next $first
            } else {
                continue
            }
            if {$next eq $to} {
                lappend paths [list {*}$path $name]
            } elseif {![labelled $next] && [touches $devices $next] == 2} {
                lappend stack [list $next [list {*}$path $name]]
            }
        }
    }
    if {[llength $paths] != 1} {
        error "[llength $paths] resistor paths from $from to $to"
    }
    return [lindex $paths 0]
}

proc labelled {node} {
    expr {$node in {vdd vss 0 copy det ref vg vc o1p o1n o2p o2n o3p o3n outp outn settle}}
}

proc touches {devices node} {
    set count 0
    dict for {name device} $devices {
        incr count [llength [lsearch -all -exact [lrange [dict get $device nodes] 0 1] $node]]
    }
    return $count
}

proc segments {devices names} {
    lmap name $names {
        set device [dict get $devices $name]
        list [dict get $device model] [dict get $device parameters w] [dict get $device parameters l]
    }
}

proc capacitors {devices nodes} {
    set result {}
    dict for {name device} $devices {
        if {[dict get $device nodes] ne $nodes} continue
        set parameters [dict get $device parameters]
        lappend result [list [dict get $device model] {*}[lmap key {w l ng m} {
            expr {[dict exists $parameters $key] ? [dict get $parameters $key] : 1}
        }]]
    }
    return $result
}

# total width of some devices against the bias diode's, all of its length and finger width
proc ratio {devices names} {
    set diode [dict get $devices xmb parameters]
    set width 0.0
    foreach name $names {
        set device [dict get $devices $name parameters]
        foreach key {l} {
            if {[dict get $device $key] ne [dict get $diode $key]} {
                error "$name has $key=[dict get $device $key], the bias diode $key=[dict get $diode $key]"
            }
        }
        set finger [expr {[um [dict get $device w]] / [dict get $device ng]}]
        if {abs($finger / ([um [dict get $diode w]] / [dict get $diode ng]) - 1) > 1e-9} {
            error "$name has fingers of $finger um, unlike the bias diode"
        }
        set copies [expr {[dict exists $device m] ? [dict get $device m] : 1}]
        set width [expr {$width + [um [dict get $device w]] * $copies}]
    }
    return [expr {$width / ([um [dict get $diode w]] * [dict get $diode m])}]
}

proc um {value} {
    if {![regexp {^([0-9.]+)u$} $value - number]} {
        error "not a size in um: $value"
    }
    return $number
}

set design [elements [read_text [file join $root design wakeup_fe.spice]]]
set bench [read_text [file join $root benches dc.sp]]
set benchDevices [elements $bench]

# each copy is walked from the source that holds it at the cell's node up to its ammeter
test dc-copies-sized {every copy of the dc bench repeats its load or the bias resistor segment by segment, and the capacitors on its net} -body {
    set found {}
    foreach net {det vc o1p o1n o2p o2n o3p o3n outp outn} {
        set holders [dict keys [dict filter $benchDevices script {name device} {
            expr {[string match e* $name] && [lrange [dict get $device nodes] 1 2] eq [list 0 xdut.$net]}
        }]]
        set meters [dict keys [dict filter $benchDevices script {name device} {
            expr {[string match v* $name] && [lindex [dict get $device nodes] 0] eq "copy"}
        }]]
        set copy {}
        foreach holder $holders {
            set end [lindex [dict get $benchDevices $holder nodes] 0]
            foreach meter $meters {
                set top [lindex [dict get $benchDevices $meter nodes] 1]
                if {![catch {chain $benchDevices $top $end} path]} {
                    lappend copy $path
                }
            }
        }
        if {[llength $copy] != 1} {
            error "[llength $copy] resistor copies between an ammeter and a source held at $net"
        }
        set wanted [segments $design [chain $design vdd $net]]
        set have [segments $benchDevices [lindex $copy 0]]
        if {$have ne $wanted} {
            lappend found "$net: copy $have, design $wanted"
        }

        # MOS capacitors on the net, copied behind an ammeter from a source held at the net
        set wanted [capacitors $design [list vss $net vss vss]]
        set have {}
        dict for {name device} $benchDevices {
            if {![string match e* $name] || [lrange [dict get $device nodes] 1 2] ne [list 0 xdut.$net]} continue
            set held [lindex [dict get $device nodes] 0]
            dict for {meter source} $benchDevices {
                if {[string match v* $meter] && [lindex [dict get $source nodes] 0] eq $held} {
                    lappend have {*}[capacitors $benchDevices [list 0 [lindex [dict get $source nodes] 1] 0 0]]
                }
            }
        }
        if {[lsort $have] ne [lsort $wanted]} {
            lappend found "$net: capacitor copies {$have}, design {$wanted}"
        }
    }
    join $found \n
} -result {}

test dc-ratios {the dc bench's ratios to the reference current are the design's widths against the bias diode} -body {
    set found {}
    foreach {name devices} {det {xm1 xm2} tail1 xt1 tail2 xt2 tail3 xt3 tail4 xt4} {
        if {![regexp -line "^let ${name}_ratio = (\\S+)\$" $bench - used]} {
            error "no ratio for $name in the dc bench"
        }
        set wanted [ratio $design $devices]
        if {abs($used / $wanted - 1) > 1e-9} {
            lappend found "$name: bench $used, design $wanted"
        }
    }
    join $found \n
} -result {}

set hot [corner_header ff bcs 85]
lassign [bench_parts [file join $root benches dc.sp]] dcNetlist dcControl
set dcError ""
set dcValues {}
set meterValues {}
if {[catch {
    set dcValues [wake::ngspice::run [file join $work dc_ff_hot] \
        [join [list {*}$hot ".include [file join $root design wakeup_fe.spice]" $dcNetlist] \n] $dcControl \
        -title "dc bench at ff_hot"]
    lassign [metered_deck $root $hot] meterNetlist meterControl
    set meterValues [wake::ngspice::run [file join $work meters_ff_hot] $meterNetlist $meterControl \
        -title "ammeters at ff_hot"]
} message]} {
    set dcError $message
}

# the resistor copies against ammeters, the corner where the mirror error is largest
test dc-copies-against-ammeters {detector and reference currents of the dc bench within 0.5 % of ammeters at ff_hot} -body {
    if {$dcError ne ""} { error $dcError }
    set detector [dict get $dcValues det_ua]
    set reference [dict get $dcValues reference_ua]
    set meteredDetector [dict get $meterValues det_ua]
    set meteredReference [dict get $meterValues reference_ua]
    set error [expr {100 * ($meteredDetector / (2 * $meteredReference) - 1)}]
    puts [format "dc bench at ff_hot: detector %.4f uA against %.4f uA, reference %.4f uA against %.4f uA,\
        mirror error %.3f %% against %.3f %%" $detector $meteredDetector $reference $meteredReference \
        [dict get $dcValues mirror_error_pct] $error]
    list [expr {abs($detector / $meteredDetector - 1) < 0.005}] \
        [expr {abs($reference / $meteredReference - 1) < 0.005}] \
        [expr {abs([dict get $dcValues mirror_error_pct] - $error) < 0.5}]
} -result {1 1 1}

test dc-tails-against-ammeters {tail currents of the dc bench within 0.5 % of ammeters in the tails' drains at ff_hot} -body {
    if {$dcError ne ""} { error $dcError }
    set result {}
    foreach tail {1 2 3 4} {
        set current [dict get $dcValues tail${tail}_ua]
        set metered [dict get $meterValues tail${tail}_ua]
        set error [expr {100 * ($metered / ([ratio $design xt$tail] * [dict get $meterValues reference_ua]) - 1)}]
        puts [format "dc bench at ff_hot: tail %d %.4f uA against %.4f uA, mirror error %.3f %% against %.3f %%" \
            $tail $current $metered [dict get $dcValues tail${tail}_error_pct] $error]
        lappend result [expr {abs($current / $metered - 1) < 0.005}] \
            [expr {abs([dict get $dcValues tail${tail}_error_pct] - $error) < 0.5}]
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

cleanupTests
