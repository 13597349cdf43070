namespace eval wake::ngspice {
    variable kit ihp-sg13g2
    variable program ngspice
    variable endMark ngspice_end_of_control
}

proc wake::ngspice::workers {} {
    if {[info exists ::env(WAKE_JOBS)]} {
        set count $::env(WAKE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "WAKE_JOBS must be a positive integer, not \"$count\""
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc wake::ngspice::spiceinit {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "no kit $kit under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set path [file join $folder libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "kit $kit has no ngspice .spiceinit ($path)"
    }
    return $path
}

# deck and .spiceinit in a folder of their own
proc wake::ngspice::prepare {folder netlist control args} {
    variable kit
    variable endMark
    set options [dict merge [dict create -kit $kit -title "wake deck"] $args]
    set runKit [dict get $options -kit]

    set init [spiceinit $runKit]
    file delete -force $folder
    file mkdir $folder
    set in [open $init]
    set text [read $in]
    close $in
    set out [open [file join $folder .spiceinit] w]
    puts $out [string trimright $text]
    puts $out "set num_threads=1"
    close $out

    set out [open [file join $folder deck.sp] w]
    puts $out "* [dict get $options -title]"
    puts $out [string trim $netlist]
    puts $out ".control"
    puts $out [string trim $control]
    # a run that stops early never prints this
    puts $out "echo \"$endMark\""
    puts $out ".endc"
    puts $out ".end"
    close $out
    set out [open [file join $folder kit] w]
    puts $out $runKit
    close $out
    return $folder
}

# prepared folders to a dict of {code output}
proc wake::ngspice::launch {folders {count 0}} {
    variable program
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    set jobs {}
    foreach folder $folders {
        set in [open [file join $folder kit]]
        set runKit [string trim [read $in]]
        close $in
        lappend jobs $folder [list env PDK=$runKit $program -b deck.sp]
    }
    return [parallel $jobs $count]
}

# commands in their folders, several at once, output in run.log
proc wake::ngspice::parallel {jobs {count 0}} {
    if {$count < 1} {
        set count [workers]
    }
    set state [namespace current]::state[incr [namespace current]::serial]
    upvar #0 $state run
    array set run {results {} running 0}
    set waiting $jobs

    while {[llength $waiting] > 0 || $run(running) > 0} {
        while {[llength $waiting] > 0 && $run(running) < $count} {
            set waiting [lassign $waiting folder command]
            set here [pwd]
            cd $folder
            set failed [catch {open |[list {*}$command 2>@1] r} channel]
            cd $here
            if {$failed} {
                dict set run(results) $folder [list -1 $channel]
                continue
            }
            fconfigure $channel -blocking 0
            set run(text,$channel) ""
            fileevent $channel readable [list [namespace current]::collect $state $channel $folder]
            incr run(running)
        }
        if {$run(running) > 0} {
            vwait ${state}(running)
        }
    }
    set results $run(results)
    unset run
    return $results
}

proc wake::ngspice::collect {state channel folder} {
    upvar #0 $state run
    append run(text,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorCode 2]
        } else {
            set code -1
            append run(text,$channel) "\n$message"
        }
    }
    set out [open [file join $folder run.log] w]
    puts -nonewline $out $run(text,$channel)
    close $out
    dict set run(results) $folder [list $code $run(text,$channel)]
    unset run(text,$channel)
    incr run(running) -1
}

# failures, then "name = value" lines
proc wake::ngspice::recovered {lines} {
    foreach line $lines {
        if {[regexp -nocase {stepping completed} $line]} {
            return 1
        }
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted} $line]} {
            return 0
        }
    }
    return 0
}

proc wake::ngspice::check {folder code output} {
    variable endMark
    set lines [split $output \n]
    set failure ""
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\M|could not find|couldn't be loaded|not found|timestep too small|simulation\(s\) aborted|no such vector|no such command|no such file|is not available} $line]} {
            set failure [string trim $line]
            break
        }
        # A singular matrix or a failed stepping passes only where a later gmin or source stepping
        # completes, as ngspice falls back from dynamic to true gmin stepping to source stepping.
        if {[regexp -nocase {singular matrix|stepping failed} $line] && ![recovered [lrange $lines $index+1 end]]} {
            set failure [string trim $line]
            break
        }
        incr index
    }
    if {$failure ne ""} {
        error "ngspice failed in $folder: $failure"
    }
    if {$code != 0} {
        error "ngspice exited with $code in $folder"
    }
    if {[lsearch -exact [lmap line $lines {string trim $line}] $endMark] < 0} {
        error "ngspice stopped before the end of its control block in $folder"
    }

    set values {}
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "ngspice printed $name = $value in $folder, which is no number"
        }
        dict set values $name $value
    }
    return $values
}

proc wake::ngspice::run {folder netlist control args} {
    prepare $folder $netlist $control {*}$args
    lassign [dict get [launch [list $folder] 1] $folder] code output
    return [check $folder $code $output]
}
