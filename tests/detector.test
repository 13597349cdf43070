package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build detector_tests]
file delete -force $work
file mkdir $work

source [file join $root tests cases benches.tcl]
source [file join $root tests cases wrdata.tcl]

# width and length in um of an rhigh segment
proc segment {root name} {
    set parameters [lrange [design_device $root $name] 1 end]
    if {![regexp {(?:^| )w=([0-9.]+)u(?: |$)} $parameters - width]
            || ![regexp {(?:^| )l=([0-9.]+)u(?: |$)} $parameters - length]} {
        error "$name has no width and length in um: $parameters"
    }
    return [list $width $length]
}

set predicted [wake::sizer::read_csv [file join $root design sizing.csv]]
set typical [corner_header tt typ 27]
set hot [corner_header ff bcs 85]

# The cell with settle tied low. The first Newton pass from zero can meet a singular matrix at an
# rhigh segment's inner node, which the run check takes as a failure, so the operating point and
# noise decks go straight to the gmin stepping that ngspice falls back on, which gives the same point.
set cell [list "xdut vdd 0 rfp rfn 0 wakeup_fe"]
set gminStart ".options noopiter"

# operating point of the metered schematic: detector and reference currents, v(det), v(vg)
proc meter_deck {header} {
    set netlist [join [list {*}$header [metered_schematic $::root] "vdd vdd 0 1.2" {*}$::cell $::gminStart] \n]
    set control {
        op
        let det_ua = (i(v.xdut.vmeter_xm1) + i(v.xdut.vmeter_xm2)) * 1e6
        let reference_ua = i(v.xdut.vmeter_bias) * 1e6
        let det_v = v(xdut.det)
        let vg_mv = v(xdut.vg) * 1e3
        echo "det_ua = $&det_ua"
        echo "reference_ua = $&reference_ua"
        echo "det_v = $&det_v"
        echo "vg_mv = $&vg_mv"
    }
    return [list $netlist $control]
}

# A 2.45 GHz burst of -40 dBm available from two antiphase 50 ohm halves, as in the rx bench.
# A1's outputs couple back to det through A1's overlap and leave a slow tail on its rise, so the
# burst runs 300 ns and the rise is taken over its last 40 ns. A step of 10 ps, twice the rx
# bench's, read the responsivity 0.2 % lower at tt and halves the run.
# Under KLU, gmin stepping from zero meets a singular matrix at a device's noise node in the
# load_halved copy, while the first Newton pass at tt converges for both copies, so these decks
# start without noopiter.
proc carrier_deck {header netlist} {
    set lines [list {*}$header ".include $netlist" ".param amp = {sqrt(200 * 100n)}" "vdd vdd 0 1.2" \
        {*}$::cell "rsp sp rfp 50" "vsp sp mid sin(0 {amp} 2.45g 10n)" "vsn mid sn sin(0 {amp} 2.45g 10n)" "rsn sn rfn 50" \
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-12"]
    set control {
        option klu
        tran 10p 310n 0 20p
        let vd = v(xdut.ref) - v(xdut.det)
        meas tran vd_quiet avg vd from=5n to=10n
        meas tran vd_early avg vd from=230n to=270n
        meas tran vd_late avg vd from=270n to=310n
        let responsivity_vpw = (vd_late - vd_quiet) / 100n
        let settling_pct = 100 * (vd_late - vd_early) / (vd_late - vd_quiet)
        echo "responsivity_vpw = $&responsivity_vpw"
        echo "settling_pct = $&settling_pct"
    }
    return [list [join $lines \n] $control]
}

# gain from det - ref to the chain output, and the output noise, from a test current into det
proc noise_deck {header} {
    set lines [list {*}$header ".include [file join $::root design wakeup_fe.spice]" "vdd vdd 0 1.2" \
        {*}$::cell $::gminStart "iinj 0 xdut.det dc 0 ac 1u"]
    set control {
        ac lin 96 10k 200k
        let gain = (v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.ref))
        wrdata gain.dat gain
        noise v(xdut.outp, xdut.outn) iinj lin 96 10k 200k
        setplot previous
        wrdata noise.dat onoise_spectrum
    }
    return [list [join $lines \n] $control]
}

# band-averaged NEP of the output noise referred to det - ref, at a responsivity
proc nep_of {folder responsivity} {
    set gains [wrdata_rows [file join $folder gain.dat] 3]
    set noises [wrdata_rows [file join $folder noise.dat] 2]
    if {[llength $gains] != [llength $noises]} {
        error "gain.dat has [llength $gains] rows and noise.dat [llength $noises]"
    }
    set frequencies {}
    set densities {}
    foreach gain $gains noise $noises {
        lassign $gain frequency real imaginary
        lassign $noise other density
        if {abs($other - $frequency) > 1e-6 * $frequency} {
            error "gain at $frequency Hz sits beside noise at $other Hz"
        }
        lappend frequencies $frequency
        lappend densities [expr {$density / hypot($real, $imaginary) / $responsivity}]
    }
    return [expr {[wake::link::power_average $frequencies $densities 10e3 200e3] * 1e12}]
}

# each run's printed values, or the error that ended it
set outcomes {}
proc outcome {name} {
    lassign [dict get $::outcomes $name] code result
    if {$code} { error $result }
    return $result
}

# a responsivity whose burst has not settled is no figure
proc settled {values} {
    set settling [dict get $values settling_pct]
    if {abs($settling) > 0.5} {
        error [format "the burst is still settling: %+.2f %% between its last two 40 ns windows" $settling]
    }
    return $values
}

# the design netlist with the fault's patch, in a copy of the design folder
set faultRoot [file join $work load_halved]
set patchFile [file join $root tests faults load_halved.patch]
set faultDeck [catch {
    file mkdir [file join $faultRoot design]
    file copy [file join $root design wakeup_fe.spice] [file join $faultRoot design]
    exec patch -s -p1 -d $faultRoot -i $patchFile
    carrier_deck $typical [file join $faultRoot design wakeup_fe.spice]
} deck]
if {$faultDeck} {
    dict set outcomes carrier_load_halved_tt [list 1 $deck]
}

# ammeters at two corners, the carrier and noise runs, and the faulty copy's carrier run, all at once
if {[catch {
    set folders {}
    foreach {corner header} [list tt $typical ff_hot $hot] {
        lappend folders [wake::ngspice::prepare [file join $work meters_$corner] {*}[meter_deck $header] \
            -title "ammeters at $corner"]
    }
    lappend folders [wake::ngspice::prepare [file join $work carrier_tt] \
        {*}[carrier_deck $typical [file join $root design wakeup_fe.spice]] -title "2.45 GHz burst at tt"]
    lappend folders [wake::ngspice::prepare [file join $work noise_tt] {*}[noise_deck $typical] \
        -title "chain gain and output noise at tt"]
    if {!$faultDeck} {
        lappend folders [wake::ngspice::prepare [file join $work carrier_load_halved_tt] {*}$deck \
            -title "2.45 GHz burst, load_halved at tt"]
    }
    set runs [wake::ngspice::launch $folders]
} message]} {
    foreach name {meters_tt meters_ff_hot carrier_tt noise_tt carrier_load_halved_tt} {
        if {![dict exists $outcomes $name]} {
            dict set outcomes $name [list 1 $message]
        }
    }
} else {
    foreach folder $folders {
        lassign [dict get $runs $folder] code output
        set failed [catch {
            set values [wake::ngspice::check $folder $code $output]
            if {[string match carrier_* [file tail $folder]]} {
                settled $values
            }
            set values
        } result]
        dict set outcomes [file tail $folder] [list $failed $result]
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

# The sizing's NEP is that of the receiver, detector and chain, referred to det - ref, so the
# schematic's is taken at the chain output and referred back through the chain's own gain.
test detector-nep-tt {predicted NEP within 25 % of the schematic's at tt} -body {
    set nep [dict get $predicted tt nep_pw]
    outcome noise_tt
    set simulated [nep_of [file join $work noise_tt] [dict get [outcome carrier_tt] responsivity_vpw]]
    puts [format "nep at tt: %.2f pW/rtHz predicted, %.2f pW/rtHz simulated (%+.1f %%)" \
        $nep $simulated [expr {100 * ($nep / $simulated - 1)}]]
    close_to $nep $simulated 0.25
} -result 1

test detector-responsivity-tt {predicted responsivity within 10 % of the schematic at tt} -body {
    set run [outcome carrier_tt]
    set responsivity [dict get $predicted tt responsivity_vpw]
    set simulated [dict get $run responsivity_vpw]
    puts [format "responsivity at tt: %.0f V/W predicted, %.0f V/W simulated (%+.1f %%), settling %+.3f %%" \
        $responsivity $simulated [expr {100 * ($responsivity / $simulated - 1)}] [dict get $run settling_pct]]
    close_to $responsivity $simulated 0.10
} -result 1

test detector-fault-load_halved {the load_halved patch lowers the responsivity as the halved load predicts, and past the responsivity_model row} -body {
    set run [outcome carrier_load_halved_tt]
    set fits [dict get [wake::sizer::read_value [file join $root build sizing corners.txt]] tt]
    lassign [segment $root xrl1a] width full
    set lengths [lsort -unique [lmap name {xrl1a xrl1b xrl2a xrl2b} {lindex [segment $faultRoot $name] 1}]]
    if {[llength $lengths] != 1} {
        error "the patched loads are not of one length: $lengths"
    }
    set halved [lindex $lengths 0]

    # The responsivity is the load times the pair's rise in current, and the bias does not depend
    # on the load, so it scales with the ratio of the segments. Each segment's end resistance is
    # the intercept.
    lassign [dict get $fits rhigh $width] slope intercept
    set ratio [expr {($slope * $halved + $intercept) / ($slope * $full + $intercept)}]
    set expected [expr {[dict get $predicted tt responsivity_vpw] * $ratio}]
    set simulated [dict get $run responsivity_vpw]
    set error [expr {100 * ($simulated / [dict get $predicted tt responsivity_vpw] - 1)}]
    puts [format "load_halved at tt: segments %g um against %g um, load ratio %.4f; %.0f V/W expected,\
        %.0f V/W simulated (%+.1f %%); responsivity error against the prediction %+.1f %%" \
        $halved $full $ratio $expected $simulated [expr {100 * ($simulated / $expected - 1)}] $error]
    list [close_to $simulated $expected 0.10] [expr {$error < -25}]
} -result {1 1}

cleanupTests
