package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build detector_tests]
file delete -force $work
file mkdir $work

source [file join $root tests cases benches.tcl]

# width and length in um of an rhigh segment
proc segment {root name} {
    set parameters [lrange [design_device $root $name] 1 end]
    if {![regexp {(?:^| )w=([0-9.]+)u(?: |$)} $parameters - width]
            || ![regexp {(?:^| )l=([0-9.]+)u(?: |$)} $parameters - length]} {
        error "$name has no width and length in um: $parameters"
    }
    return [list $width $length]
}

# the rx control block less the paragraphs that alter a parameter: the carrier-on transient, ac and noise
proc carrier_on_control {control} {
    set kept {}
    foreach paragraph [split [string map [list \n\n \x01] $control] \x01] {
        if {![regexp -line {^alterparam } $paragraph]} {
            lappend kept $paragraph
        }
    }
    set kept [join $kept \n\n]
    if {[llength [regexp -all -inline -line {^tran } $kept]] != 1} {
        error "the rx control block does not keep exactly one transient"
    }
    return $kept
}

set predicted [wake::sizer::read_csv [file join $root design sizing.csv]]
set typical [corner_header tt typ 27]
set hot [corner_header ff bcs 85]
lassign [bench_parts [file join $root benches rx.sp]] rxNetlist rxControl

# each run's printed values, or the error that ended it
set outcomes {}
proc outcome {name} {
    lassign [dict get $::outcomes $name] code result
    if {$code} { error $result }
    return $result
}

# the design netlist with the fault's patch, in a copy of the design folder
set faultRoot [file join $work load_halved]
set patchFile [file join $root tests faults load_halved.patch]
set faultDeck [catch {
    file mkdir [file join $faultRoot design]
    file copy [file join $root design wakeup_fe.spice] [file join $faultRoot design]
    exec patch -s -p1 -d $faultRoot -i $patchFile
    list [join [list {*}$typical ".include [file join $faultRoot design wakeup_fe.spice]" $rxNetlist] \n] \
        [carrier_on_control $rxControl]
} deck]
if {$faultDeck} {
    dict set outcomes rx_load_halved_tt [list 1 $deck]
}

# ammeters at two corners, the rx bench, and the faulty copy's carrier-on transient, ac and noise, all at once
if {[catch {
    set folders {}
    foreach {corner header} [list tt $typical ff_hot $hot] {
        lassign [metered_deck $root $header] netlist control
        lappend folders [wake::ngspice::prepare [file join $work meters_$corner] $netlist $control \
            -title "ammeters at $corner"]
    }
    lappend folders [wake::ngspice::prepare [file join $work rx_tt] \
        [join [list {*}$typical ".include [file join $root design wakeup_fe.spice]" $rxNetlist] \n] $rxControl \
        -title "rx bench at tt"]
    if {!$faultDeck} {
        lappend folders [wake::ngspice::prepare [file join $work rx_load_halved_tt] {*}$deck \
            -title "rx bench, carrier-on transient, ac and noise, load_halved at tt"]
    }
    set runs [wake::ngspice::launch $folders]
} message]} {
    foreach name {meters_tt meters_ff_hot rx_tt rx_load_halved_tt} {
        if {![dict exists $outcomes $name]} {
            dict set outcomes $name [list 1 $message]
        }
    }
} else {
    foreach folder $folders {
        set name [file tail $folder]
        lassign [dict get $runs $folder] code output
        set failed [catch {
            set values [wake::ngspice::check $folder $code $output]
            if {[string match rx_* $name]} {
                set values [dict merge $values [post_figures $::root $folder tt [file join $::root design sizing.csv]]]
            }
            set values
        } result]
        dict set outcomes $name [list $failed $result]
    }
}

# detector current and v(det) of the sizer against ammeters in the schematic
foreach corner {tt ff_hot} {
    test detector-op-$corner "predicted detector current and v(det) within 10 % of the schematic at $corner" -body {
        set simulated [outcome meters_$corner]
        set current [dict get $predicted $corner det_ua]
        set voltage [dict get $predicted $corner det_v]
        puts [format "operating point at %s: detector %.3f uA predicted, %.3f uA simulated (%+.1f %%);\
            v(det) %.4f V predicted, %.4f V simulated (%+.1f %%)" $corner \
            $current [dict get $simulated det_ua] [expr {100 * ($current / [dict get $simulated det_ua] - 1)}] \
            $voltage [dict get $simulated det_v] [expr {100 * ($voltage / [dict get $simulated det_v] - 1)}]]
        list [close_to $current [dict get $simulated det_ua] 0.10] [close_to $voltage [dict get $simulated det_v] 0.10]
    } -result {1 1}
}

# reference current and v(vg) of the sizer's bias branch against the same operating points
foreach corner {tt ff_hot} {
    test detector-bias-$corner "predicted reference current and v(vg) within 10 % of the schematic at $corner" -body {
        set simulated [outcome meters_$corner]
        set current [dict get $predicted $corner reference_ua]
        set gate [dict get $predicted $corner vg_mv]
        puts [format "bias at %s: reference %.3f uA predicted, %.3f uA simulated (%+.1f %%);\
            v(vg) %.1f mV predicted, %.1f mV simulated (%+.1f %%)" $corner \
            $current [dict get $simulated reference_ua] [expr {100 * ($current / [dict get $simulated reference_ua] - 1)}] \
            $gate [dict get $simulated vg_mv] [expr {100 * ($gate / [dict get $simulated vg_mv] - 1)}]]
        list [close_to $current [dict get $simulated reference_ua] 0.10] [close_to $gate [dict get $simulated vg_mv] 0.10]
    } -result {1 1}
}

test detector-nep-tt {predicted NEP within 25 % of the rx bench on the schematic at tt} -body {
    set nep [dict get $predicted tt nep_pw]
    set simulated [dict get [outcome rx_tt] nep_pw]
    puts [format "nep at tt: %.2f pW/rtHz predicted, %.2f pW/rtHz simulated (%+.1f %%)" \
        $nep $simulated [expr {100 * ($nep / $simulated - 1)}]]
    close_to $nep $simulated 0.25
} -result 1

test detector-responsivity-tt {predicted responsivity within 10 % of the rx bench on the schematic at tt} -body {
    set bench [outcome rx_tt]
    set responsivity [dict get $predicted tt responsivity_vpw]
    set simulated [dict get $bench responsivity_vpw]
    puts [format "responsivity at tt: %.0f V/W predicted, %.0f V/W simulated (%+.1f %%), post script error %+.2f %%" \
        $responsivity $simulated [expr {100 * ($responsivity / $simulated - 1)}] \
        [dict get $bench responsivity_error_pct]]
    close_to $responsivity $simulated 0.10
} -result 1

test detector-fault-load_halved {the load_halved patch lowers the responsivity as the halved load predicts, and past the responsivity_model row} -body {
    set bench [outcome rx_load_halved_tt]
    set fits [dict get [wake::sizer::read_value [file join $root build sizing corners.txt]] tt]
    lassign [segment $root xrl1a] width full
    set lengths [lsort -unique [lmap name {xrl1a xrl1b xrl2a xrl2b} {lindex [segment $faultRoot $name] 1}]]
    if {[llength $lengths] != 1} {
        error "the patched loads are not of one length: $lengths"
    }
    set halved [lindex $lengths 0]

    # The responsivity is the load times the pair's rise in current, and the bias does not depend
    # on the load, so it scales with R(9u) / R(18u). Each segment's end resistance is the intercept.
    lassign [dict get $fits rhigh $width] slope intercept
    set ratio [expr {($slope * $halved + $intercept) / ($slope * $full + $intercept)}]
    set expected [expr {[dict get $predicted tt responsivity_vpw] * $ratio}]
    set simulated [dict get $bench responsivity_vpw]
    set error [dict get $bench responsivity_error_pct]
    puts [format "load_halved at tt: segments %g um against %g um, load ratio %.4f; %.0f V/W expected,\
        %.0f V/W simulated (%+.1f %%); responsivity error against the prediction %+.1f %%" \
        $halved $full $ratio $expected $simulated [expr {100 * ($simulated / $expected - 1)}] $error]
    list [close_to $simulated $expected 0.10] [expr {$error < -25}]
} -result {1 1}

cleanupTests
