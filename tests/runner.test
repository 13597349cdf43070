package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set work [file join $root build runner_tests]
file delete -force $work
file mkdir $work

# tests/all.tcl on a folder of made-up test files and misses, as {exit code, output}
proc suite {name files misses args} {
    set folder [file join $::work $name tests]
    file mkdir $folder
    file copy [file join $::root tests all.tcl] $folder
    foreach file $files {
        file copy [file join $::cases $file] $folder
    }
    set out [open [file join $folder misses.txt] w]
    puts $out "# test name, then the reason"
    foreach miss $misses {
        puts $out "$miss made up for the runner's tests"
    }
    close $out
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $folder all.tcl] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    return [list $code $output]
}

# the runner's own lines, without tcltest's
proc verdict {result} {
    lassign $result code output
    set lines [regexp -all -inline -line {^(?:listed miss|unlisted failure|test files|no test file|\d+ tests were skipped|\d+ passed).*$} $output]
    return [list $code {*}$lines]
}

test runner-all {every file run, each listed miss judged} -body {
    verdict [suite all {alpha.test beta.test} {alpha-miss beta-miss}]
} -result {0 {listed miss: alpha-miss (made up for the runner's tests)} {listed miss: beta-miss (made up for the runner's tests)} {2 passed, 2 failed (2 listed misses)}}

test runner-times {each file's wall time is printed} -body {
    lassign [suite times {alpha.test beta.test} {alpha-miss beta-miss}] code output
    list $code [regexp -all -line {^(?:alpha|beta)\.test: \d+\.\d s$} $output]
} -result {0 2}

test runner-one-job {one worker at a time counts as several do} -body {
    set env(WAKE_JOBS) 1
    try {
        verdict [suite one_job {alpha.test beta.test} {alpha-miss beta-miss}]
    } finally {
        unset env(WAKE_JOBS)
    }
} -result {0 {listed miss: alpha-miss (made up for the runner's tests)} {listed miss: beta-miss (made up for the runner's tests)} {2 passed, 2 failed (2 listed misses)}}

test runner-subset {the misses of a file that was not run are not judged} -body {
    verdict [suite subset {alpha.test beta.test} {alpha-miss beta-miss} -file alpha.test]
} -result {0 {listed miss: alpha-miss (made up for the runner's tests)} {1 passed, 1 failed (1 listed misses)}}

test runner-not-run {a listed miss of a file that ran, yet never seen, fails the run} -body {
    verdict [suite not_run {alpha.test beta.test} {alpha-miss alpha-gone beta-miss} -file alpha.test]
} -result {1 {listed miss: alpha-miss (made up for the runner's tests)} {listed miss did not run: alpha-gone (alpha.test)} {1 passed, 1 failed (1 listed misses)}}

test runner-no-owner {a listed miss that no test file can hold fails the run} -body {
    verdict [suite no_owner {alpha.test} {alpha-miss gamma-miss}]
} -result {1 {listed miss: alpha-miss (made up for the runner's tests)} {listed miss of no test file: gamma-miss} {1 passed, 1 failed (1 listed misses)}}

test runner-now-passes {a listed miss that passes is reported} -body {
    verdict [suite now_passes {alpha.test} {alpha-miss alpha-pass}]
} -result {0 {listed miss: alpha-miss (made up for the runner's tests)} {listed miss now passes: alpha-pass} {1 passed, 1 failed (1 listed misses)}}

test runner-unlisted {an unlisted failure fails the run} -body {
    verdict [suite unlisted {alpha.test unlisted.test} {alpha-miss}]
} -result {1 {listed miss: alpha-miss (made up for the runner's tests)} {unlisted failure: unlisted-fail} {1 passed, 2 failed (1 listed misses)}}

test runner-error {a listed miss that ended in an error fails the run} -body {
    verdict [suite error {erred.test} {erred-miss}]
} -result {1 {listed miss ended in an error: erred-miss} {0 passed, 1 failed (0 listed misses)}}

test runner-skipped {a skipped test fails the run} -body {
    verdict [suite skipped {skipped.test} {}]
} -result {1 {1 tests were skipped, and a skipped test counts as a failure} {1 passed, 0 failed (0 listed misses)}}

test runner-crash {a file that stops before its summary fails the run} -body {
    verdict [suite crash {alpha.test crash.test} {alpha-miss}]
} -result {1 {test files ended with errors: crash.test} {listed miss: alpha-miss (made up for the runner's tests)} {1 passed, 2 failed (1 listed misses)}}

test runner-no-file {a pattern that matches no file fails the run} -body {
    verdict [suite no_file {alpha.test} {alpha-miss} -file gamma.test]
} -match glob -result {1 {no test file matches gamma.test in *}}

test runner-bad-jobs {a worker count that is no positive integer fails the run} -body {
    set env(WAKE_JOBS) 0
    try {
        suite bad_jobs {alpha.test} {alpha-miss}
    } finally {
        unset env(WAKE_JOBS)
    }
} -result {1 {WAKE_JOBS must be a positive integer, not "0"}}

cleanupTests
