# A worker runs one file for the runner above it and leaves the judging to it. Its words
# are taken off argv before tcltest reads the rest.
set worker {}
if {[lindex $argv 0] eq "-worker"} {
    set worker [lrange $argv 1 2]
    set argv [lrange $argv 3 end]
}

package require tcltest 2.5

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set outDir [file join $root build tests]

if {$worker ne ""} {
    lassign $worker testFile outFile
    file delete -force [file dirname $outFile]
    file mkdir [file dirname $outFile]
    tcltest::configure -testdir $testDir -tmpdir [file dirname $outFile] -outfile $outFile -errfile $outFile \
        -verbose {body error} {*}$argv -file $testFile
    # passes are named, so that every listed miss can be traced to its file
    tcltest::configure -verbose [lsort -unique [list {*}[tcltest::verbose] pass]]
    tcltest::runAllTests

    # the last lines, among them those of files that crashed, are still buffered here
    catch {flush [tcltest::outputChannel]}
    catch {flush [tcltest::errorChannel]}
    exit 0
}

# listed misses: test name, then the reason
set misses {}
set missFile [file join $testDir misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

tcltest::configure -testdir $testDir {*}$argv
if {"-file" ni $argv} {
    tcltest::configure -file *.test
}
set files [lsort [lmap path [tcltest::GetMatchingFiles] {file tail $path}]]
if {[llength $files] == 0} {
    puts "no test file matches [tcltest::matchFiles] in $testDir"
    exit 1
}

if {[info exists env(WAKE_JOBS)]} {
    set jobs $env(WAKE_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "WAKE_JOBS must be a positive integer, not \"$jobs\""
        exit 1
    }
} elseif {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
    set jobs 1
}

# every file in a worker process of its own, several at once
file mkdir $outDir
set script [file normalize [info script]]
array set run {running 0}

proc start {file} {
    global run outDir script argv
    set outFile [file join $outDir [file rootname $file] tcltest.out]
    set channel [open |[list [info nameofexecutable] $script -worker $file $outFile {*}$argv 2>@1] r]
    fconfigure $channel -blocking 0
    set run(file,$channel) $file
    set run(text,$channel) ""
    set run(start,$file) [clock milliseconds]
    fileevent $channel readable [list collect $channel]
    incr run(running)
}

proc collect {channel} {
    global run
    append run(text,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set file $run(file,$channel)
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code -1
            append run(text,$channel) $message
        }
    }
    set run(seconds,$file) [expr {([clock milliseconds] - $run(start,$file)) / 1000.0}]
    set run(code,$file) $code
    set run(output,$file) [string trim $run(text,$channel)]
    unset run(file,$channel) run(text,$channel)
    incr run(running) -1
}

set waiting $files
while {[llength $waiting] > 0 || $run(running) > 0} {
    while {[llength $waiting] > 0 && $run(running) < $jobs} {
        set waiting [lassign $waiting file]
        start $file
    }
    vwait run(running)
}

# counts, failures and names of each file
set quiet {^(\+\+\+\+ \S+ PASSED|Tests (running in|located in|began at|ended at)|Temporary files stored in|Test files run in|Running tests that match|Skipping test files that match|Only running test files|Sourced \d+ Test Files)}
set passed 0
set failed 0
set skipped 0
set crashed {}
set failedNames {}
set erred {}
set owners {}
set merged [open [file join $outDir tcltest.out] w]
foreach file $files {
    set outFile [file join $outDir [file rootname $file] tcltest.out]
    set text ""
    if {[file readable $outFile]} {
        set channel [open $outFile]
        set text [read $channel]
        close $channel
    }
    puts -nonewline $merged $text

    # each worker's preamble and passes stay in its own output file
    set shown [lsearch -all -inline -not -regexp [split $text \n] $quiet]
    puts -nonewline [join $shown \n]
    if {$run(output,$file) ne ""} {
        puts $run(output,$file)
    }

    foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $text] {
        dict set owners $name $file
    }
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
        dict set owners $name $file
        lappend failedNames $name

        # a listed miss must fail on its value, never on an error
        set start [string first "==== $name " $text]
        set end [string first "==== $name FAILED" $text $start]
        if {$start >= 0 && $end > $start
                && [string first "---- Test generated error" [string range $text $start $end]] >= 0} {
            lappend erred $name
        }
    }

    if {![regexp -line {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text \
            - total filePassed fileSkipped fileFailed]} {
        puts "no summary line from tcltest for $file"
        lappend crashed $file
        continue
    }
    incr passed $filePassed
    incr failed $fileFailed
    incr skipped $fileSkipped
    if {$run(code,$file) != 0 || [regexp -line {^Test files exiting with errors:|^Test file error:} $text]} {
        lappend crashed $file
    }
}
close $merged

puts ""
foreach file $files {
    puts [format "%s: %.1f s" $file $run(seconds,$file)]
}
# each file that crashed counts as one failure more, and never as a listed miss
if {[llength $crashed] > 0} {
    puts "test files ended with errors: [join $crashed {, }]"
    incr failed [llength $crashed]
}
if {$skipped > 0} {
    puts "$skipped tests were skipped, and a skipped test counts as a failure"
}

# a name belongs to the file that printed it, else to the file that its first word names
proc owner {name} {
    global owners testDir
    if {[dict exists $owners $name]} {
        return [dict get $owners $name]
    }
    set found ""
    foreach path [glob -nocomplain -directory $testDir -tails *.test] {
        set stem [file rootname $path]
        if {[string match $stem-* $name] && [string length $path] > [string length $found]} {
            set found $path
        }
    }
    return $found
}

set unlisted {}
set listed {}
foreach name [lsort -unique $failedNames] {
    if {[dict exists $misses $name] && $name ni $erred} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}

# only the misses of files that ran are judged
set lost {}
foreach name [dict keys $misses] {
    set file [owner $name]
    if {$file eq ""} {
        puts "listed miss of no test file: $name"
        lappend lost $name
    } elseif {$file ni $files || $name in $failedNames} {
        continue
    } elseif {[dict exists $owners $name]} {
        puts "listed miss now passes: $name"
    } else {
        puts "listed miss did not run: $name ($file)"
        lappend lost $name
    }
}
foreach name $unlisted {
    if {$name in $erred && [dict exists $misses $name]} {
        puts "listed miss ended in an error: $name"
    } else {
        puts "unlisted failure: $name"
    }
}
puts "$passed passed, $failed failed ([llength $listed] listed misses)"
exit [expr {[llength $unlisted] > 0 || $failed > [llength $listed] || $skipped > 0 || [llength $crashed] > 0
    || [llength $lost] > 0}]
