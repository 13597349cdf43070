package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build ngspice]
file mkdir $work

set divider {
v1 top 0 1.2
r1 top mid 10k
r2 mid 0 20k
}

test ngspice-run {a divider prints its hand-calculated value} -body {
    set values [wake::ngspice::run [file join $work divider] $divider {
op
let v_mid = v(mid)
echo "v_mid = $&v_mid"
}]
    format %.6f [dict get $values v_mid]
} -result 0.800000

test ngspice-threads {the run folder holds the kit's .spiceinit with one thread} -body {
    set in [open [file join $work divider .spiceinit]]
    set text [read $in]
    close $in
    list [regexp {psp103\.osdi} $text] [string trim [lindex [split [string trim $text] \n] end]]
} -result {1 {set num_threads=1}}

test ngspice-nokit {a made-up kit name fails} -body {
    wake::ngspice::run [file join $work nokit] $divider "op" -kit nokit
} -returnCodes error -match glob -result {no kit nokit under PDK_ROOT*}

test ngspice-no-pdk-root {an unset PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    wake::ngspice::run [file join $work unset] $divider "op"
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test ngspice-missing-program {a missing ngspice fails} -setup {
    set saved $wake::ngspice::program
    set wake::ngspice::program ngspice-not-installed
} -body {
    wake::ngspice::run [file join $work absent] $divider "op"
} -cleanup {
    set wake::ngspice::program $saved
} -returnCodes error -result {ngspice-not-installed is not on PATH}

test ngspice-model-missing {a corner section that does not exist fails} -body {
    wake::ngspice::run [file join $work section] {
.lib cornerMOSlv.lib mos_nokit
vd d 0 0.6
xm1 d d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
} "op\nprint i(vd)"
} -returnCodes error -match glob -result {ngspice failed in *}

test ngspice-unknown-subcircuit {an instance of no subcircuit fails} -body {
    wake::ngspice::run [file join $work subcircuit] "$divider\nx1 mid 0 nosuchcell" "op"
} -returnCodes error -match glob -result {ngspice failed in *}

test ngspice-error-line {an error printed by the control block fails} -body {
    wake::ngspice::run [file join $work vector] $divider "op\nprint v(nosuchnode)"
} -returnCodes error -match glob -result {ngspice failed in *}

test ngspice-early-stop {a run that quits before the end of its control block fails} -body {
    wake::ngspice::run [file join $work early] $divider "op\necho \"v_mid = 0.8\"\nquit"
} -returnCodes error -match glob -result {ngspice stopped before the end of its control block in *}

test ngspice-garbled-value {a value that is no number fails} -body {
    wake::ngspice::run [file join $work garbled] $divider "op\necho \"v_mid = 0.8x\""
} -returnCodes error -match glob -result {ngspice printed v_mid = 0.8x in *, which is no number}

test ngspice-nan {a value that is not a number fails} -body {
    wake::ngspice::run [file join $work nan] $divider "op\necho \"v_mid = nan\""
} -returnCodes error -match glob -result {ngspice printed v_mid = nan in *, which is no number}

test ngspice-workers {a garbled worker count fails} -setup {
    set env(WAKE_JOBS) two
} -body {
    wake::ngspice::workers
} -cleanup {
    unset env(WAKE_JOBS)
} -returnCodes error -result {WAKE_JOBS must be a positive integer, not "two"}

test ngspice-workers-zero {a worker count of zero fails} -setup {
    set env(WAKE_JOBS) 0
} -body {
    wake::ngspice::workers
} -cleanup {
    unset env(WAKE_JOBS)
} -returnCodes error -result {WAKE_JOBS must be a positive integer, not "0"}

test ngspice-exit-code {a non-zero exit with otherwise clean output fails} -body {
    wake::ngspice::check [file join $work divider] 1 "v_mid = 0.8\nngspice_end_of_control"
} -returnCodes error -match glob -result {ngspice exited with 1 in *}

test ngspice-mistyped-command {a command that ngspice does not know fails} -body {
    wake::ngspice::run [file join $work command] $divider "op\nwrdta out v(mid)"
} -returnCodes error -match glob -result {ngspice failed in *no such command*}

test ngspice-unwritable {a write to a folder that does not exist fails} -body {
    wake::ngspice::run [file join $work unwritable] $divider "op\nwrdata nofolder/out v(mid)"
} -returnCodes error -match glob -result {ngspice failed in *}

test ngspice-parallel {runs share workers and each keeps its own result} -body {
    set folders {}
    foreach ratio {1 2 3 4 5} {
        set folder [file join $work parallel$ratio]
        wake::ngspice::prepare $folder "v1 top 0 1\nr1 top mid ${ratio}k\nr2 mid 0 1k" \
            "op\nlet v_mid = v(mid)\necho \"v_mid = \$&v_mid\""
        lappend folders $folder
    }
    set results [wake::ngspice::launch $folders 2]
    lmap folder $folders {
        lassign [dict get $results $folder] code output
        format %.4f [dict get [wake::ngspice::check $folder $code $output] v_mid]
    }
} -result {0.5000 0.3333 0.2500 0.2000 0.1667}

# a singular matrix in an operating point that gmin stepping then resolves
proc stepping {lines} {
    return [join [concat {{Note: Starting dynamic gmin stepping}} $lines [list "x = 1.5" $wake::ngspice::endMark]] \n]
}

test ngspice-singular-recovered {a singular matrix whose gmin stepping completes passes} -body {
    wake::ngspice::check here 0 [stepping {{Warning: singular matrix:  check node x.l4a_1} {} {Note: Dynamic gmin stepping completed}}]
} -result {x 1.5}

test ngspice-singular-twice-recovered {two singular matrices before the stepping completes pass} -body {
    wake::ngspice::check here 0 [stepping {{Warning: singular matrix:  check node a} {Warning: singular matrix:  check node b} {Note: Dynamic gmin stepping completed}}]
} -result {x 1.5}

test ngspice-singular-stepping-failed {a singular matrix whose every stepping fails fails} -body {
    wake::ngspice::check here 0 [stepping {{Warning: singular matrix:  check node x.l4a_1} {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping} {Warning: True gmin stepping failed} {Note: Starting source stepping}
        {Warning: source stepping failed}}]
} -returnCodes error -result {ngspice failed in here: Warning: singular matrix:  check node x.l4a_1}

test ngspice-singular-source-stepping {a singular matrix that only source stepping resolves passes} -body {
    wake::ngspice::check here 0 [stepping {{Warning: singular matrix:  check node x.l4a_1} {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping} {Warning: True gmin stepping failed} {Note: Starting source stepping}
        {Note: Source stepping completed}}]
} -result {x 1.5}

test ngspice-stepping-failed-alone {a failed gmin stepping that nothing resolves fails} -body {
    wake::ngspice::check here 0 [join [list {Warning: Dynamic gmin stepping failed} "x = 1.5" $wake::ngspice::endMark] \n]
} -returnCodes error -result {ngspice failed in here: Warning: Dynamic gmin stepping failed}

test ngspice-singular-alone {a singular matrix that no stepping follows fails} -body {
    wake::ngspice::check here 0 [join [list {Warning: singular matrix:  check node x} "x = 1.5" $wake::ngspice::endMark] \n]
} -returnCodes error -result {ngspice failed in here: Warning: singular matrix:  check node x}

test ngspice-singular-error-first {a singular matrix followed by an error before any stepping completes fails} -body {
    wake::ngspice::check here 0 [stepping {{Warning: singular matrix:  check node x} {Error: iteration limit reached} {Note: Dynamic gmin stepping completed}}]
} -returnCodes error -result {ngspice failed in here: Warning: singular matrix:  check node x}

cleanupTests
