# benches and the schematic, run as signoff would run them

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# netlist and control block of a bench deck, without its title line
proc bench_parts {file} {
    if {![regexp {^[^\n]*\n(.*)\n\.control\n(.*)\n\.endc\n} [read_text $file] - netlist control]} {
        error "no control block in $file"
    }
    return [list $netlist $control]
}

# model sections and temperature of a corner, with the supply parameter
proc corner_header {process resistors temperature} {
    return [list ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$resistors" \
        ".lib cornerCAP.lib cap_$resistors" ".temp $temperature" ".param vdd=1.2"]
}

# model and parameters of one device line of the design netlist
proc design_device {root name} {
    foreach line [split [read_text [file join $root design wakeup_fe.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $name} continue
        set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        return [list [lindex $plain end] {*}[lsearch -all -inline -glob $words *=*]]
    }
    error "no device $name in the design netlist"
}

# the schematic with ammeters in the drains of the pair and of the chain's tails, and at the top of the bias resistor
proc metered_schematic {root} {
    set lines {}
    foreach line [split [read_text [file join $root design wakeup_fe.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            xm1 - xm2 - xt1 - xt2 - xt3 - xt4 {
                set name [lindex $words 0]
                lappend lines "vmeter_$name [lindex $words 1] drain_$name 0" \
                    [join [lreplace $words 1 1 drain_$name]]
            }
            xrb1 {
                lappend lines "vmeter_bias [lindex $words 1] bias_top 0" [join [lreplace $words 1 1 bias_top]]
            }
            default { lappend lines $line }
        }
    }
    return [join $lines \n]
}

# operating point of the metered schematic under a corner header: detector, reference and tail
# currents, v(det), v(vg), with settle low
proc metered_deck {root header} {
    set netlist [join [list {*}$header [metered_schematic $root] "vdd vdd 0 1.2" "xdut vdd 0 rfp rfn 0 wakeup_fe"] \n]
    set control {
        op
        let det_ua = (i(v.xdut.vmeter_xm1) + i(v.xdut.vmeter_xm2)) * 1e6
        let reference_ua = i(v.xdut.vmeter_bias) * 1e6
        let tail1_ua = i(v.xdut.vmeter_xt1) * 1e6
        let tail2_ua = i(v.xdut.vmeter_xt2) * 1e6
        let tail3_ua = i(v.xdut.vmeter_xt3) * 1e6
        let tail4_ua = i(v.xdut.vmeter_xt4) * 1e6
        let det_v = v(xdut.det)
        let vg_mv = v(xdut.vg) * 1e3
        echo "det_ua = $&det_ua"
        echo "reference_ua = $&reference_ua"
        echo "tail1_ua = $&tail1_ua"
        echo "tail2_ua = $&tail2_ua"
        echo "tail3_ua = $&tail3_ua"
        echo "tail4_ua = $&tail4_ua"
        echo "det_v = $&det_v"
        echo "vg_mv = $&vg_mv"
    }
    return [list $netlist $control]
}

proc close_to {value expected limit} {
    return [expr {abs($value - $expected) <= $limit * abs($expected)}]
}

# figures printed by the rx post script for a run folder, a corner (empty: unset) and a sizing file
proc post_figures {root folder corner sizing} {
    set script [file join $root benches post.tcl]
    if {$corner eq ""} {
        set environment [list env -u SIGNOFF_CORNER]
    } else {
        set environment [list env SIGNOFF_CORNER=$corner]
    }
    if {[catch {exec {*}$environment tclsh $script $folder $sizing 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -code error "post script did not run: $output"
        }
        return -code error [string trim [regsub {child process exited abnormally$} $output ""]]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        } else {
            return -code error "post printed an unexpected line: $line"
        }
    }
    return $figures
}
