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
