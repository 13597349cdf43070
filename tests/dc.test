package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build dc_tests]
file delete -force $work
file mkdir $work

source [file join $root tests cases benches.tcl]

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

cleanupTests
