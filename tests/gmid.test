package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build gmid_tests]
file delete -force $work
file mkdir $work
set builtTables $wake::gmid::tables

# every built table read and checked at once by child processes, whose copies the lookups read
set allTables {}
foreach device $wake::gmid::devices {
    foreach corner $wake::gmid::corners {
        foreach temp $wake::gmid::temperatures {
            lappend allTables [list $device $corner $temp]
        }
    }
}
set tableOutcomes [wake::gmid::preload [file join $work tables] $allTables]

proc relative_error {predicted simulated} {
    return [expr {($predicted - $simulated) / double($simulated)}]
}

proc within {predicted simulated limit} {
    return [expr {abs([relative_error $predicted $simulated]) <= $limit}]
}

proc header {device corner temp} {
    return [list ".lib cornerMOSlv.lib mos_$corner" ".temp $temp"]
}

# one device, source and bulk at 0 V
proc device_netlist {device corner temp length width fingers vds vgs {extra {}}} {
    set sign [wake::gmid::polarity $device]
    set lines [header $device $corner $temp]
    lappend lines "vd d 0 [expr {$sign * $vds}]" "vg g 0 dc [expr {$sign * $vgs}] ac 1" \
        "xm1 d g 0 0 $device w=${width}u l=${length}u ng=$fingers" {*}$extra
    return [join $lines \n]
}

proc opvar {device name} {
    return "@n.xm1.n$device\[$name\]"
}

set runs {}
proc add_run {name netlist control} {
    set folder [file join $::work $name]
    wake::ngspice::prepare $folder $netlist $control -title "gm/ID test $name"
    dict set ::runs $name $folder
}

proc result {name} {
    set folder [dict get $::runs $name]
    lassign [dict get $::results $folder] code output
    return [wake::ngspice::check $folder $code $output]
}

# sizes looked up by gm/ID, simulated at the table's gate voltage
proc read_sizes {file} {
    set sizes {}
    set channel [open $file]
    gets $channel
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        lassign [split $line ,] name device corner temp length width fingers vds gmid
        set entry [dict create device $device corner $corner temp $temp length $length width $width \
            fingers $fingers vds $vds gmid $gmid]
        if {[catch {wake::gmid::lookup $device $corner $temp -length $length -width $width \
                -fingers $fingers -vds $vds -gmid $gmid} predicted]} {
            dict set entry failure $predicted
        } else {
            dict set entry predicted $predicted
            set sign [wake::gmid::polarity $device]
            add_run size_$name [device_netlist $device $corner $temp $length $width $fingers $vds \
                [dict get $predicted vgs]] [join [list op "ac lin 1 1meg 1meg" \
                "let id_a = [expr {-$sign}] * op1.i(vd)" "let gm_s = op1.[opvar $device gm]" \
                "let cgg_f = abs(imag(ac1.i(vg))) / (2 * pi * 1e6)" \
                {echo "id_a = $&id_a"} {echo "gm_s = $&gm_s"} {echo "cgg_f = $&cgg_f"}] \n]
        }
        dict set sizes $name $entry
    }
    close $channel
    return $sizes
}
set sizes [read_sizes [file join $root tests cases gmid_sizes.csv]]

# points where a random probe of the lookup found the table weak
set probes [read_sizes [file join $root tests cases gmid_probe.csv]]

# g_m2nd against a second difference
set curvature {
    nmos {sg13_lv_nmos tt 27 0.5 100 10 0.85 22}
    pmos {sg13_lv_pmos tt 27 1.7 8 2 0.55 16}
}
set step 0.005
foreach {name point} $curvature {
    lassign $point device corner temp length width fingers vds gmid
    set predicted [wake::gmid::lookup $device $corner $temp -length $length -width $width \
        -fingers $fingers -vds $vds -gmid $gmid]
    dict set curvature $name [list $point $predicted]
    set sign [wake::gmid::polarity $device]
    set vgs [dict get $predicted vgs]
    add_run gm2_$name "[device_netlist $device $corner $temp $length $width $fingers $vds $vgs]\n.option reltol=1e-6 abstol=1e-15" \
        [join [list "dc vg [expr {$sign * ($vgs - $step)}] [expr {$sign * ($vgs + $step)}] [expr {$sign * $step}]" \
            "let id_a = [expr {-$sign}] * i(vd)" \
            "let gm2 = (id_a\[2\] - 2 * id_a\[1\] + id_a\[0\]) / (2 * $step * $step)" \
            {echo "gm2 = $&gm2"}] \n]
}

# output conductance, gate capacitance and drain noise at one point each
set point {sg13_lv_nmos ss -40 0.6 24 4 0.45 18}
lassign $point device corner temp length width fingers vds gmid
set small [wake::gmid::lookup $device $corner $temp -length $length -width $width \
    -fingers $fingers -vds $vds -gmid $gmid]
set vgs [dict get $small vgs]
add_run gds "[device_netlist $device $corner $temp $length $width $fingers $vds $vgs]\n.option reltol=1e-6 abstol=1e-15" \
    [join [list "dc vd [expr {$vds - 0.005}] [expr {$vds + 0.005}] 0.005" \
        "let gds = (i(vd)\[0\] - i(vd)\[2\]) / 0.01" {echo "gds = $&gds"}] \n]
add_run cgg [device_netlist $device $corner $temp $length $width $fingers $vds $vgs] \
    [join [list "ac lin 1 1meg 1meg" "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)" {echo "cgg = $&cgg"}] \n]

set noisePoints {
    nmos {sg13_lv_nmos tt 85 0.35 20 2 0.7 20}
    pmos {sg13_lv_pmos ff 27 2.4 6 1 0.3 12}
}
foreach {name where} $noisePoints {
    lassign $where device corner temp length width fingers vds gmid
    set predicted [wake::gmid::lookup $device $corner $temp -length $length -width $width \
        -fingers $fingers -vds $vds -gmid $gmid]
    dict set noisePoints $name [list $where $predicted]
    add_run noise_$name [device_netlist $device $corner $temp $length $width $fingers $vds \
        [dict get $predicted vgs] [list "hout out 0 vd 1"]] \
        [join [list "noise v(out) vg dec 1 10k 100k" "setplot noise1" \
            "let noise_10k = onoise_spectrum\[0\] ^ 2" "let noise_100k = onoise_spectrum\[1\] ^ 2" \
            {echo "noise_10k = $&noise_10k"} {echo "noise_100k = $&noise_100k"}] \n]
}

# triode current between two drain voltages of the grid
set triode {sg13_lv_nmos tt 27 0.5 10 1 0.075 1.0}
add_run triode [device_netlist {*}$triode] [join [list op "let id_a = -i(vd)" {echo "id_a = $&id_a"}] \n]

# threshold and saturation voltage at a grid point
set grid {sg13_lv_pmos fs 85 0.5 10 1 0.6 0.4}
lassign $grid device corner temp length width fingers vds vgs
add_run grid [device_netlist $device $corner $temp $length $width $fingers $vds $vgs] \
    [join [list op "let vth = [opvar $device vth]" "let vdsat = [opvar $device vdss]" \
        {echo "vth = $&vth"} {echo "vdsat = $&vdsat"}] \n]

# off-state leakage of a minimum nmos at ff, 85 C
foreach vds {0.6 1.2} {
    add_run leakage_$vds [device_netlist sg13_lv_nmos ff 85 0.13 0.15 1 $vds 0] \
        [join [list op "let id_a = -i(vd)" {echo "id_a = $&id_a"}] \n]
}

set results [wake::ngspice::launch [dict values $runs]]

proc summarise {variable title} {
    upvar #0 $variable sizes
    set summary [list [format "%-22s %-13s %6s %9s %9s %7s %9s %9s %7s %7s" size device corner \
        "id table" "id sim" error "gm table" "gm sim" error "cgg"]]
    dict for {name entry} $sizes {
        set label "[dict get $entry corner] [dict get $entry temp]"
        if {[dict exists $entry failure]} {
            lappend summary [format "%-22s %-13s %6s lookup failed: %s" $name [dict get $entry device] \
                $label [dict get $entry failure]]
            continue
        }
        if {[catch {result size_$name} simulated]} {
            dict set sizes $name failure $simulated
            lappend summary [format "%-22s %-13s %6s simulation failed" $name [dict get $entry device] $label]
            continue
        }
        dict set sizes $name simulated $simulated
        set predicted [dict get $entry predicted]
        lappend summary [format "%-22s %-13s %6s %7.3f uA %6.3f uA %+6.1f%% %6.1f uS %6.1f uS %+6.1f%% %+6.1f%%" \
            $name [dict get $entry device] $label \
            [expr {[dict get $predicted id] * 1e6}] [expr {[dict get $simulated id_a] * 1e6}] \
            [expr {100 * [relative_error [dict get $predicted id] [dict get $simulated id_a]]}] \
            [expr {[dict get $predicted gm] * 1e6}] [expr {[dict get $simulated gm_s] * 1e6}] \
            [expr {100 * [relative_error [dict get $predicted gm] [dict get $simulated gm_s]]}] \
            [expr {100 * [relative_error [dict get $predicted cgg] [dict get $simulated cgg_f]]}]]
    }
    puts [outputChannel] "$title (limit 10 % on id and gm; cgg is printed, not judged):"
    puts [outputChannel] [join $summary \n]
}

test gmid-size-count {the fixed set holds twenty sizes and the probe set seven} -body {
    list [dict size $sizes] [dict size $probes]
} -result {20 7}

summarise sizes "gm/ID tables against direct operating points, twenty sizes"
summarise probes "gm/ID tables against direct operating points, probe cases"

foreach name [dict keys $sizes] {
    test gmid-size-$name "table drain current and gm of $name within 10 % of ngspice" -body {
        set entry [dict get $sizes $name]
        if {[dict exists $entry failure]} {
            return -code error [dict get $entry failure]
        }
        set predicted [dict get $entry predicted]
        set simulated [dict get $entry simulated]
        list [within [dict get $predicted id] [dict get $simulated id_a] 0.10] \
            [within [dict get $predicted gm] [dict get $simulated gm_s] 0.10]
    } -result {1 1}
}

foreach name [dict keys $probes] {
    test gmid-probe-$name "table drain current and gm of probe case $name within 10 % of ngspice" -body {
        set entry [dict get $probes $name]
        if {[dict exists $entry failure]} {
            return -code error [dict get $entry failure]
        }
        set predicted [dict get $entry predicted]
        set simulated [dict get $entry simulated]
        list [within [dict get $predicted id] [dict get $simulated id_a] 0.10] \
            [within [dict get $predicted gm] [dict get $simulated gm_s] 0.10]
    } -result {1 1}
}

# the listed probe misses must not grow
foreach name [dict keys $probes] {
    test gmid-probe-bound-$name "table drain current and gm of probe case $name within 25 % of ngspice" -body {
        set entry [dict get $probes $name]
        if {[dict exists $entry failure]} {
            return -code error [dict get $entry failure]
        }
        list [within [dict get $entry predicted id] [dict get $entry simulated id_a] 0.25] \
            [within [dict get $entry predicted gm] [dict get $entry simulated gm_s] 0.25]
    } -result {1 1}
}

foreach name {fingers_near_peak fingers_short} {
    test gmid-probe-cgg-$name "table gate capacitance of the eight-finger probe case $name within 10 % of an ac run" -body {
        set entry [dict get $probes $name]
        within [dict get $entry predicted cgg] [dict get $entry simulated cgg_f] 0.10
    } -result 1

    test gmid-probe-cgg-bound-$name "table gate capacitance of the eight-finger probe case $name within 50 % of an ac run" -body {
        set entry [dict get $probes $name]
        within [dict get $entry predicted cgg] [dict get $entry simulated cgg_f] 0.50
    } -result 1
}

foreach name [dict keys $curvature] {
    test gmid-gm2-$name "table g_m2nd of the $name point within 10 % of a fine sweep" -body {
        lassign [dict get $curvature $name] point predicted
        set simulated [dict get [result gm2_$name] gm2]
        puts [outputChannel] [format "g_m2nd %s: table %.4g A/V2, second difference %.4g A/V2" \
            $name [dict get $predicted gm2] $simulated]
        within [dict get $predicted gm2] $simulated 0.10
    } -result 1
}

test gmid-gds {table output conductance within 10 % of a drain sweep} -body {
    set simulated [dict get [result gds] gds]
    puts [outputChannel] [format "gds: table %.4g S, drain sweep %.4g S" [dict get $small gds] $simulated]
    within [dict get $small gds] $simulated 0.10
} -result 1

test gmid-cgg {table gate capacitance within 10 % of an ac run} -body {
    set simulated [dict get [result cgg] cgg]
    puts [outputChannel] [format "cgg: table %.4g F, ac run %.4g F" [dict get $small cgg] $simulated]
    within [dict get $small cgg] $simulated 0.10
} -result 1

foreach name [dict keys $noisePoints] {
    test gmid-noise-$name "table drain noise of the $name point within 10 % of a noise run" -body {
        lassign [dict get $noisePoints $name] where predicted
        set simulated [result noise_$name]
        puts [outputChannel] [format "drain noise %s: table %.4g and %.4g A2/Hz, noise run %.4g and %.4g A2/Hz" \
            $name [dict get $predicted noise_10k] [dict get $predicted noise_100k] \
            [dict get $simulated noise_10k] [dict get $simulated noise_100k]]
        list [within [dict get $predicted noise_10k] [dict get $simulated noise_10k] 0.10] \
            [within [dict get $predicted noise_100k] [dict get $simulated noise_100k] 0.10]
    } -result {1 1}
}

test gmid-triode {table drain current in triode between grid drain voltages within 3 % of an operating point} -body {
    lassign $triode device corner temp length width fingers vds vgs
    set predicted [wake::gmid::lookup $device $corner $temp -length $length -width $width \
        -fingers $fingers -vds $vds -vgs $vgs]
    set simulated [dict get [result triode] id_a]
    puts [outputChannel] [format "triode at vds %s V: table %.4g A, operating point %.4g A" $vds [dict get $predicted id] $simulated]
    within [dict get $predicted id] $simulated 0.03
} -result 1

test gmid-threshold {table threshold and saturation voltage equal an operating point at a grid point} -body {
    lassign $grid device corner temp length width fingers vds vgs
    set predicted [wake::gmid::lookup $device $corner $temp -length $length -width $width \
        -fingers $fingers -vds $vds -vgs $vgs]
    set simulated [result grid]
    list [within [dict get $predicted vth] [dict get $simulated vth] 0.01] \
        [within [dict get $predicted vdsat] [dict get $simulated vdsat] 0.01]
} -result {1 1}

foreach vds {0.6 1.2} {
    test gmid-leakage-$vds "off-state leakage of a minimum nmos at ff, 85 C, vds $vds V within 10 %" -body {
        set predicted [wake::gmid::lookup sg13_lv_nmos ff 85 -length 0.13 -width 0.15 -vds $vds -vgs 0]
        set simulated [dict get [result leakage_$vds] id_a]
        puts [outputChannel] [format "leakage at vds %s V: table %.4g A, operating point %.4g A" \
            $vds [dict get $predicted ioff] $simulated]
        list [within [dict get $predicted ioff] $simulated 0.10] [within [dict get $predicted id] $simulated 0.10]
    } -result {1 1}
}

# lookups just past each edge of a real table
set edge {sg13_lv_nmos tt 27}
set inside {-length 0.5 -width 10 -fingers 1 -vds 0.6 -vgs 0.5}
foreach {name change message} {
    length-low {-length 0.129} {length 0.129 um is below the least length of the table, 0.13 um (sg13_lv_nmos tt 27 C)}
    length-high {-length 8.01} {length 8.01 um is above the greatest length of the table, 8 um (sg13_lv_nmos tt 27 C)}
    finger-low {-width 0.298 -fingers 2} {finger width 0.149 um is below the least finger width of the table, 0.15 um (sg13_lv_nmos tt 27 C)}
    finger-high {-width 10.1} {finger width 10.1 um is above the greatest finger width of the table, 10 um (sg13_lv_nmos tt 27 C)}
    vds-low {-vds 0.049} {vds 0.049 V is below the least vds of the table, 0.05 V (sg13_lv_nmos tt 27 C)}
    vds-high {-vds 1.201} {vds 1.201 V is above the greatest vds of the table, 1.2 V (sg13_lv_nmos tt 27 C)}
    vgs-low {-vgs -0.001} {gate voltage -0.001 V is below the least gate voltage of the table, 0.000 V (sg13_lv_nmos tt 27 C)}
    vgs-high {-vgs 1.201} {gate voltage 1.201 V is above the greatest gate voltage of the table, 1.200 V (sg13_lv_nmos tt 27 C)}
} {
    test gmid-edge-$name "a lookup just past the edge ($name) fails and names the bound" -body {
        wake::gmid::lookup {*}$edge {*}[dict merge $inside $change]
    } -returnCodes error -result $message
}

test gmid-edge-inside {lookups on each edge of the table succeed} -body {
    set found {}
    foreach change {{-length 0.13} {-length 8} {-width 0.15} {-width 10} {-vds 0.05} {-vds 1.2} {-vgs 0} {-vgs 1.2}} {
        set values [wake::gmid::lookup {*}$edge {*}[dict merge $inside $change]]
        lappend found [expr {[dict get $values id] > 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test gmid-edge-gmid {a gm/ID past either end of the curve fails} -body {
    set options [dict remove $inside -vgs]
    set low [lindex [dict get [wake::gmid::load {*}$edge] blocks [list 0.5 10 0.6]] end 2]
    list [catch {wake::gmid::lookup {*}$edge {*}$options -gmid 40} high] $high \
        [catch {wake::gmid::lookup {*}$edge {*}$options -gmid [expr {$low * 0.99}]} below] \
        [string match "gm/ID * 1/V is below the least gm/ID of the block, $low 1/V at the greatest gate voltage *" $below]
} -match glob -result {1 {gm/ID 40 1/V is above the greatest gm/ID of the block, * 1/V (sg13_lv_nmos tt 27 C, length 0.5 um, finger width 10 um, vds 0.6 V)} 1 1}

test gmid-edge-peak {a gm/ID just past the peak of one block fails and names that block} -body {
    set options [dict remove $inside -vgs]
    set peak [tcl::mathfunc::max {*}[lmap row [dict get [wake::gmid::load {*}$edge] blocks [list 0.5 10 0.6]] {lindex $row 2}]]
    list [catch {wake::gmid::lookup {*}$edge {*}$options -gmid [expr {$peak * 0.999}]}] \
        [catch {wake::gmid::lookup {*}$edge {*}$options -gmid [expr {$peak * 1.001}]} message] $message
} -match glob -result {0 1 {gm/ID * 1/V is above the greatest gm/ID of the block, * 1/V (sg13_lv_nmos tt 27 C, length 0.5 um, finger width 10 um, vds 0.6 V)}}

foreach {name change message} {
    fingers-zero {-fingers 0} {-fingers must be a positive integer, not "0"}
    width-zero {-width 0} {-width must be a positive number, not "0"}
    gate-garbled {-vgs 0.5V} {-vgs must be a number, not "0.5V"}
    unknown {-drain 0.6} {unknown option -drain}
} {
    test gmid-option-$name "a lookup with a bad option ($name) fails" -body {
        wake::gmid::lookup {*}$edge {*}[dict merge $inside $change]
    } -returnCodes error -result $message
}

test gmid-no-temperature {a temperature without a table fails} -body {
    wake::gmid::lookup sg13_lv_nmos tt 26 {*}$inside
} -returnCodes error -match glob -result {no table for sg13_lv_nmos tt 26 C (*sg13_lv_nmos_tt_26C.csv)}

test gmid-options {a lookup with both or neither of -vgs and -gmid fails} -body {
    list [catch {wake::gmid::lookup {*}$edge {*}$inside -gmid 10} both] $both \
        [catch {wake::gmid::lookup {*}$edge {*}[dict remove $inside -vgs]} neither] $neither
} -result {1 {give exactly one of -vgs and -gmid} 1 {give exactly one of -vgs and -gmid}}

# picks and brackets
test gmid-greatest {the greatest value is found in either order} -body {
    list [wake::gmid::greatest {3 9}] [wake::gmid::greatest {9 3}] [wake::gmid::greatest {1 4 2}] \
        [wake::gmid::greatest {2 1 4}]
} -result {1 0 1 2}

proc fraction_of {args} {
    lassign [wake::gmid::bracket {*}$args] low high fraction
    list $low $high [format %.4f $fraction]
}

test gmid-bracket {grid values around a point, linear and logarithmic, on grids written as integers} -body {
    list [fraction_of {0.1 0.2 0.4} 0.3 x um t] [fraction_of {0.1 0.2 0.4} 0.3 x um t log] \
        [fraction_of {1 2 4 8} 5 x um t log] [fraction_of {1 2 4 8} 5 x um t] \
        [fraction_of {0.1 0.2 0.4} 0.2 x um t] [fraction_of {0.1 0.2 0.4} 0.4 x um t]
} -result {{1 2 0.5000} {1 2 0.5850} {2 3 0.3219} {2 3 0.2500} {1 1 0.0000} {2 2 0.0000}}

# interpolation against a hand calculation on a synthetic table
set synthetic [file join $work synthetic]
foreach order {ascending descending} {
    file mkdir [file join $synthetic $order]
    exec [info nameofexecutable] [file join $root tests cases gmid synthetic.tcl] \
        [file join $synthetic $order sg13_lv_nmos_tt_27C.csv] $order
}

proc synthetic_lookup {folder args} {
    set saved $wake::gmid::tables
    set wake::gmid::tables $folder
    wake::gmid::forget
    try {
        return [wake::gmid::lookup sg13_lv_nmos tt 27 {*}$args]
    } finally {
        set wake::gmid::tables $saved
        wake::gmid::forget
    }
}

# length 1 um, finger 2 um, vds 0.4 V, gm/ID 22.5 (vgs 0.15 V)
set current [expr {2 * 1e-6 * pow(2, 1.5) * 0.5 * 1.4 * sqrt(2)}]
set expected [dict create vgs 0.15 id $current gm [expr {22.5 * $current}] gds_id 1.4 gm2_id 85.0 \
    cgg 4e-15 noise_10k [expr {1e-22 * $current / 1e-6}] vdsat 0.115 vth [expr {0.3 + 0.05 * log(2)}] ioff 1e-12]
foreach order {ascending descending} {
    test gmid-interpolation-$order "lookup between grid points equals the closed form ($order rows)" -body {
        set values [synthetic_lookup [file join $synthetic $order] -length 1 -width 2 -vds 0.4 -gmid 22.5]
        set wrong {}
        dict for {key value} $expected {
            if {![within [dict get $values $key] $value 1e-9]} {
                lappend wrong $key [dict get $values $key] $value
            }
        }
        set wrong
    } -result {}
}

# damaged copies of the synthetic table
set damage [file join $work damaged]
proc damaged {name edit} {
    set folder [file join $::damage $name]
    file mkdir $folder
    set in [open [file join $::synthetic ascending sg13_lv_nmos_tt_27C.csv]]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set out [open [file join $folder sg13_lv_nmos_tt_27C.csv] w]
    puts -nonewline $out [apply [list lines $edit] $lines]
    close $out
    return $folder
}
foreach {name edit message} {
    truncated-line {join [lreplace $lines end end [string range [lindex $lines end] 0 20]] \n}
        {*line 34 has * fields, not 14}
    truncated-block {join [lrange $lines 0 end-2] \n}
        {*has 2 gate voltages at length 2 um, finger width 4 um, vds 0.6 V, not the 4 of the first block}
    garbled-number {join [lreplace $lines 5 5 [join [lreplace [split [lindex $lines 5] ,] 4 4 1.2e-6x] ,]] \n}
        {*line 6 holds "1.2e-6x", which is no number}
    not-finite {join [lreplace $lines 7 7 [regsub {,[^,]*$} [lindex $lines 7] ,nan]] \n}
        {*line 8 holds a value that is not finite}
    no-generator {join [lrange $lines 1 end] \n}
        {*does not begin with the line that names its generator}
    wrong-header {join [lreplace $lines 1 1 [string map {vgs_v vg_v} [lindex $lines 1]]] \n}
        {*has the header "*", not the table's columns}
    no-rows {join [lrange $lines 0 1] \n}
        {*holds no rows}
    empty {string cat ""}
        {*does not begin with the line that names its generator}
} {
    test gmid-damaged-$name "a damaged table ($name) fails" -body {
        synthetic_lookup [damaged $name $edit] -length 1 -width 2 -vds 0.4 -vgs 0.1
    } -returnCodes error -match glob -result $message
}

test gmid-missing-table {a missing table fails} -body {
    synthetic_lookup [file join $work nothing] -length 1 -width 2 -vds 0.4 -vgs 0.1
} -returnCodes error -match glob -result {no table for sg13_lv_nmos tt 27 C (*)}

# numbers outside the plain form take the check of each field
set plainLookup [synthetic_lookup [file join $synthetic ascending] -length 1 -width 2 -vds 0.4 -gmid 22.5]
test gmid-unplain-numbers {a table with exponents in capitals gives the same lookup} -body {
    set folder [damaged unplain {join [string map {e- E-} $lines] \n}]
    expr {[synthetic_lookup $folder -length 1 -width 2 -vds 0.4 -gmid 22.5] eq $plainLookup}
} -result 1

test gmid-leading-zero {a field with a leading zero and an 8 fails as no number} -body {
    synthetic_lookup [damaged leading-zero {join [lreplace $lines 5 5 [join [lreplace [split [lindex $lines 5] ,] 5 5 08] ,]] \n}] \
        -length 1 -width 2 -vds 0.4 -vgs 0.1
} -returnCodes error -match glob -result {*line 6 holds "08", which is no number}

# tables read by child processes
proc preloaded {name folder} {
    set saved $wake::gmid::tables
    set wake::gmid::tables $folder
    wake::gmid::forget
    try {
        set outcome [dict get [wake::gmid::preload [file join $::work preload $name] {{sg13_lv_nmos tt 27}}] \
            {sg13_lv_nmos tt 27}]
        set failed [catch {wake::gmid::lookup sg13_lv_nmos tt 27 -length 1 -width 2 -vds 0.4 -gmid 22.5} found]
        return [list $outcome $failed $found]
    } finally {
        set wake::gmid::tables $saved
        wake::gmid::forget
    }
}

test gmid-preload {a table read by a child gives its grid sizes and the lookup of the file itself} -body {
    lassign [preloaded whole [file join $synthetic ascending]] outcome failed found
    list $outcome $failed [expr {$found eq $plainLookup}]
} -result {{0 {2 2 2 4}} 0 1}

test gmid-preload-damaged {a damaged table read by a child fails as it does in load} -body {
    set folder [file join $damage truncated-line]
    lassign [preloaded damaged $folder] outcome failed found
    set direct [catch {synthetic_lookup $folder -length 1 -width 2 -vds 0.4 -gmid 22.5} message]
    list [lindex $outcome 0] [expr {[lindex $outcome 1] eq $message}] $failed [expr {$found eq $message}] $direct
} -result {1 1 1 1 1}

test gmid-preload-missing {a missing table read by a child fails} -body {
    lindex [preloaded missing [file join $work nothing]] 0
} -match glob -result {1 {no table for sg13_lv_nmos tt 27 C (*)}}

test gmid-preload-crash {a child that stops before its outcome fails, and no copy stands in} -body {
    set saved $wake::gmid::library
    set wake::gmid::library [file join $work nothing]
    try {
        lassign [preloaded crash [file join $synthetic ascending]] outcome failed found
    } finally {
        set wake::gmid::library $saved
    }
    list $outcome $failed [expr {$found eq $plainLookup}]
} -match glob -result {{1 {the child that loads sg13_lv_nmos_tt_27C left no outcome, exit code 1: can't find package wake*}} 0 1}

test gmid-preload-copy-damaged {a garbled copy of a table fails in load} -body {
    set wake::gmid::tables [file join $synthetic ascending]
    wake::gmid::forget
    try {
        wake::gmid::preload [file join $work preload garbled] {{sg13_lv_nmos tt 27}}
        set copy [file join $work preload garbled sg13_lv_nmos_tt_27C table]
        set out [open $copy w]
        puts $out "file"
        close $out
        wake::gmid::load sg13_lv_nmos tt 27
    } finally {
        set wake::gmid::tables $builtTables
        wake::gmid::forget
    }
} -returnCodes error -match glob -result {the checked copy */preload/garbled/sg13_lv_nmos_tt_27C/table of */sg13_lv_nmos_tt_27C.csv is damaged}

# conversion of sweep output on a one-device grid
proc convert_case {name scale mode} {
    set folder [file join $::work sweeps $name]
    exec [info nameofexecutable] [file join $::root tests cases gmid sweep.tcl] $folder $scale $mode
    set saved [list $wake::gmid::lengths $wake::gmid::fingerWidths $wake::gmid::drains]
    set wake::gmid::lengths 0.5
    set wake::gmid::fingerWidths 1
    set wake::gmid::drains 0.6
    try {
        wake::gmid::convert $folder sg13_lv_nmos tt 27 [file join $folder table.csv]
        set in [open [file join $folder table.csv]]
        set lines [split [string trim [read $in]] \n]
        close $in
        return $lines
    } finally {
        lassign $saved wake::gmid::lengths wake::gmid::fingerWidths wake::gmid::drains
    }
}

test gmid-convert-row {a converted row equals the hand calculation} -body {
    # vgs 0.3 V: id 0.25 uA, gm 1 uS, g_m2nd 1 uA/V2, cgg 2.7 fF, noise 2.5e-19 A2 / f + 4e-24 A2/Hz
    lindex [convert_case hand 1.0 whole] 32
} -result {0.5,1,0.6,0.300,2.5e-07,4,0.02,4,2.7e-15,2.9e-23,6.5e-24,0.12,0.35,4e-08}

test gmid-convert-slope-inside {a model gm 4 % off the slope of the drain current passes} -body {
    llength [convert_case inside 1.04 whole]
} -result 123

test gmid-convert-slope-outside {a model gm 6 % off the slope of the drain current fails} -body {
    convert_case outside 1.06 whole
} -returnCodes error -match glob -result {sg13_lv_nmos L 0.5 um W 1 um at vds 0.6 V: gm * S against a slope of * S}

test gmid-convert-slope-low {a model gm 6 % under the slope of the drain current fails} -body {
    convert_case low 0.94 whole
} -returnCodes error -match glob -result {sg13_lv_nmos L 0.5 um W 1 um at vds 0.6 V: gm * S against a slope of * S}

test gmid-convert-short-row {a sweep row with a value missing fails} -body {
    convert_case short 1.0 short-row
} -returnCodes error -match glob -result {sweep output *sweep_0.6_0 has a row of 10 values under 11 names}

test gmid-convert-missing {a missing sweep output fails} -body {
    convert_case missing 1.0 missing
} -returnCodes error -match glob -result {sweep output *sweep_0.6_0 is missing}

test gmid-convert-no-column {a sweep output without one of its vectors fails} -body {
    convert_case no-column 1.0 no-column
} -returnCodes error -result {sweep at vds 0.6 has no column @n.xm0_0.nsg13_lv_nmos[sid]}

test gmid-convert-negative-current {a drain current that is not positive fails} -body {
    convert_case negative 1.0 negative-current
} -returnCodes error -match glob -result {sg13_lv_nmos L 0.5 um W 1 um: drain current -* A at vgs 0.6 V, vds 0.6 V is not positive}

test gmid-convert-off-grid {a sweep point off the gate grid fails} -body {
    convert_case off-grid 1.0 off-grid
} -returnCodes error -match glob -result {sweep at vds 0.6 is off its gate grid (0.602 V at 0.6 V)}

test gmid-convert-not-finite {a value that is not finite fails} -body {
    convert_case not-finite 1.0 not-finite
} -returnCodes error -match glob -result {sweep output *sweep_0.6_0 line 63 holds nan, which is no finite number}

test gmid-table-nokit-section {a table of a corner section that the kit lacks fails and writes no table} -body {
    set wake [file join $root bin wake]
    list [catch {exec [info nameofexecutable] $wake table sg13_lv_nmos nokit 27} message] \
        [string match "*wake table: ngspice failed in *" $message] \
        [file exists [wake::gmid::path sg13_lv_nmos nokit 27]]
} -result {1 1 0}

# every built table is whole
test gmid-tables-complete {every table of the build loads with its full grid} -body {
    set grid [list [llength $wake::gmid::lengths] [llength $wake::gmid::fingerWidths] \
        [llength $wake::gmid::drains] [expr {round($wake::gmid::gateTop / $wake::gmid::gateStep) + 1}]]
    set wrong {}
    foreach name $allTables {
        lassign [dict get $tableOutcomes $name] failed found
        if {$failed} {
            lappend wrong $found
        } elseif {$found ne $grid} {
            lappend wrong "[wake::gmid::name {*}$name]: grid $found"
        }
    }
    list [llength $allTables] $wrong
} -result {30 {}}

cleanupTests
