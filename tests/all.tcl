package require tcltest 2.5

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set outFile [file join $root build tests tcltest.out]
file mkdir [file dirname $outFile]
file delete $outFile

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

tcltest::configure -testdir $testDir -tmpdir [file join $root build tests] \
    -outfile $outFile -errfile $outFile -verbose {body error} {*}$argv
if {"-file" ni $argv} {
    tcltest::configure -file *.test
}

# each file runs in a child interpreter; counts come back through the output file
tcltest::runAllTests

# the last lines, among them those of files that crashed, are still buffered here
catch {flush [tcltest::outputChannel]}
catch {flush [tcltest::errorChannel]}

set channel [open $outFile]
set text [read $channel]
close $channel
puts -nonewline $text

set failedNames {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
    lappend failedNames $name
}
if {![regexp -line {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped failed]} {
    puts "no summary line from tcltest"
    exit 1
}
if {$skipped > 0} {
    puts "$skipped tests were skipped, and a skipped test counts as a failure"
}
if {[regexp -line {^Test files exiting with errors:|^Test file error:} $text]} {
    puts "test files ended with errors"
    set failed [expr {max($failed, 1)}]
}

# a listed miss must fail on its value, never on an error
set erred {}
foreach name [lsort -unique $failedNames] {
    set start [string first "==== $name " $text]
    set end [string first "==== $name FAILED" $text $start]
    if {$start >= 0 && $end > $start
            && [string first "---- Test generated error" [string range $text $start $end]] >= 0} {
        lappend erred $name
    }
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
foreach name [dict keys $misses] {
    if {$name ni $failedNames} {
        puts "listed miss now passes: $name"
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
exit [expr {[llength $unlisted] > 0 || $failed > [llength $listed] || $skipped > 0}]
