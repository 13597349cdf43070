#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh runs/rx_levers.tcl OUT CORNER ?CORNER ...?"
    exit 2
}
set out [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]
cd $root

# extraction, lines to add after the cell, and replacements in the deck
set levers {
    base    rc {} {}
    sparse  rc {} {{option klu} {* option klu}}
    gear    rc {.options method=gear} {}
    step15  rc {} {{tran 5p 110n 0 10p} {tran 5p 110n 0 15p}}
    step20  rc {} {{tran 5p 110n 0 10p} {tran 5p 110n 0 20p}}
    c_base  c  {} {}
    c_sparse c {} {{option klu} {* option klu}}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a second configuration that extracts the same cell with capacitance only
file mkdir $out
set plain [read_text signoff/wakeup_fe.toml]
if {![regexp {\[\[cell\]\][^\[]*} $plain cell] || ![string match {*parasitics = "rc"*} $cell]} {
    error "signoff/wakeup_fe.toml has no cell extracted with wire resistance"
}
write_text [file join $out c.toml] [join [list \
    {include = "signoff/wakeup_fe.limits.toml"} "" \
    [string map {{parasitics = "rc"} {parasitics = "c"}} [string trim $cell]] "" \
    {[[bench]]} {name = "dc"} {deck = "benches/dc.sp"}] \n]\n

# extraction, header and .spiceinit from a dc run of each configuration
set bench [read_text benches/rx.sp]
set bench [string range $bench [expr {[string first \n $bench] + 1}] end]
foreach corner $corners {
    foreach {extraction config} [list rc signoff/wakeup_fe.toml c [file join $out c.toml]] {
        set simulation [file join $out sim_${extraction}_$corner]
        exec signoff sim $config dc --corner $corner --out $simulation >@stdout 2>@stderr
        set deck [read_text [file join $simulation spec dc $corner run.sp]]
        set cut [string first ".include cells.spice\n" $deck]
        if {$cut < 0} {
            error "no cell include in the dc deck of $simulation"
        }
        set header($extraction,$corner) [string range $deck 0 [expr {$cut + 20}]]
        set source($extraction,$corner) $simulation
    }
}

# CPU time of the ngspice process that runs this script, from its own /proc entry, because
# ngspice's rusage times are wall-clock times and the machine is shared
set cpuScript {pid=$$
while [ "$pid" -gt 1 ]; do
    set -- $(cat /proc/$pid/stat)
    if [ "$2" = "(ngspice)" ]; then
        echo "cpu_ticks = $(( ${14} + ${15} ))"
        exit 0
    fi
    pid=$4
done
exit 1
}

# each lever's deck, with the CPU time and iterations after every analysis
set jobs {}
foreach corner $corners {
    foreach {lever extraction extra replacements} $levers {
        set folder [file join $out ${lever}_$corner]
        file delete -force $folder
        file mkdir $folder
        set simulation $source($extraction,$corner)
        file copy [file join $simulation spec dc $corner cells.spice] $folder
        file copy [file join $simulation spice .spiceinit] $folder
        set text $bench
        foreach {from to} $replacements {
            if {[string first $from $text] < 0} {
                error "lever $lever: no '$from' in benches/rx.sp"
            }
            set text [string map [list $from $to] $text]
        }
        set lines {}
        foreach line [split $text \n] {
            lappend lines $line
            if {$line eq "set num_threads=1" || [regexp {^(tran|ac|noise) } $line]} {
                lappend lines "rusage totiter traniter tranpoints equations" "shell sh cpu.sh"
            }
        }
        write_text [file join $folder run.sp] "$header($extraction,$corner)$extra\n[join $lines \n]"
        write_text [file join $folder cpu.sh] $cpuScript
        lappend jobs $folder [list /usr/bin/time -f "process_cpu_s = %U" ngspice -b run.sp]
        set cornerOf($folder) $corner
    }
}
set results [wake::ngspice::parallel $jobs]

# figures, and per analysis the CPU time and iterations
# reset clears ngspice's iteration count, so each transient counts from zero
proc analyses {text} {
    set names {setup tran_2g45 tran_24m5 ac noise}
    foreach {key pattern} {
        ticks {^cpu_ticks = (\d+)$}
        counts {^Total iterations = (\d+)$}
        points {^Transient timepoints = (\d+)$}
    } {
        set $key [lmap {- value} [regexp -all -inline -line $pattern $text] {set value}]
        if {[llength [set $key]] != [llength $names]} {
            error "expected [llength $names] values of $pattern, found [llength [set $key]]"
        }
    }
    set rows {}
    set lastTicks 0
    set lastCount 0
    foreach name $names tick $ticks count $counts point $points {
        if {[string match tran* $name]} {
            set lastCount 0
            append name /$point
        }
        lappend rows $name [format %.2f [expr {($tick - $lastTicks) / 100.0}]] [expr {$count - $lastCount}]
        set lastTicks $tick
        set lastCount $count
    }
    return $rows
}

set figures {responsivity_vpw pin_nw responsivity_off_vpw settling_pct responsivity_short_vpw noise_uv nep_pw}
set absolute {responsivity_off_vpw settling_pct}
foreach {lever extraction extra replacements} $levers {
    foreach corner $corners {
        set folder [file join $out ${lever}_$corner]
        lassign [dict get $results $folder] code text
        write_text [file join $folder run.log] $text
        if {$code != 0 || [regexp -line {^\s*[Ee]rror} $text]} {
            puts "$lever $corner: ngspice failed, see $folder/run.log"
            continue
        }
        set values {}
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
            dict set values $name $value
        }
        set post [exec env SIGNOFF_CORNER=$corner tclsh benches/post.tcl $folder 2>@stderr]
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $post] {
            dict set values $name $value
        }
        set line "$lever $corner:"
        foreach name $figures {
            append line " $name=[dict get $values $name]"
            if {$lever ne "base" && $name ni $absolute} {
                set reference [dict get $base($corner) $name]
                append line [format " (%+.3f %%)" [expr {100 * ([dict get $values $name] / $reference - 1)}]]
            }
        }
        if {$lever eq "base"} {
            set base($corner) $values
        }
        set equations [lindex [regexp -all -inline -line {^Circuit Equations = (\d+)$} $text] end]
        append line " cpu=[dict get $values process_cpu_s] s equations=$equations"
        foreach {name time iterations} [analyses $text] {
            append line " $name=${time}s/$iterations"
        }
        puts $line
    }
}
