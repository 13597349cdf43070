package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build chain_tests]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases chain]
set allCorners {tt ss_cold ss_hot ff_cold ff_hot}

source [file join $root tests cases benches.tcl]
source [file join $root tests cases wrdata.tcl]

# each step's value, or the error that ended it
set outcomes {}
proc outcome {name} {
    lassign [dict get $::outcomes $name] code result
    if {$code} { error $result }
    return $result
}

# the chosen receiver of the last sizing, and the chain's figures worked out again from its corner data
set sizing [file join $root build sizing]
dict set outcomes predicted [list [catch {
    set chosen [wake::sizer::read_value [file join $sizing chosen.txt]]
    set contexts [wake::chain::contexts [wake::sizer::read_value [file join $sizing corners.txt]] \
        [wake::sizer::read_value [file join $sizing shapes.txt]] [dict get $chosen detector] [dict get $chosen figures]]
    set figures {}
    foreach corner $allCorners {
        dict set figures $corner [wake::chain::operate [dict get $chosen chain] $corner [dict get $contexts $corner]]
    }
    dict create chosen $chosen figures $figures
} result] $result]

# The sized schematic as it stands, with settle driven, under a corner header. The sizer's wiring
# allowance stands for junctions, resistor bodies and the transmission gate that the schematic
# already holds, so no capacitor is added for it. The first Newton pass from zero can meet a
# singular matrix at an rhigh segment's inner node, which the run check takes as a failure, so
# the operating point goes straight to gmin stepping.
proc schematic_deck {corner} {
    set setting [dict get $wake::sizer::corners $corner]
    set header [corner_header [dict get $setting process] [dict get $setting res] [dict get $setting temp]]
    return [list {*}$header ".include [file join $::sizing wakeup_fe.spice]" "vdd vdd 0 1.2" \
        "vsettle settle 0 0" "xdut vdd 0 rfp rfn settle wakeup_fe" ".options noopiter"]
}

# Gain of det - ref to outp - outn, of A1 and A2, at 10 kHz with settle low and then high, the
# tail currents, and per unit of current into det the output for the band, det - ref for its
# time constant and A1's output against det - ref for the time constant of A1's outputs.
set acControl {
    op
    let tail_ua = @n.xdut.xt1.nsg13_lv_nmos[ids] + @n.xdut.xt2.nsg13_lv_nmos[ids]
    let tail_ua = (tail_ua + @n.xdut.xt3.nsg13_lv_nmos[ids] + @n.xdut.xt4.nsg13_lv_nmos[ids]) * 1e6
    echo "chain_ua = $&tail_ua"
    ac dec 50 1k 1g
    let input = v(xdut.det) - v(xdut.ref)
    wrdata input.dat input
    let first = (v(xdut.o1p) - v(xdut.o1n)) / input
    wrdata first.dat first
    let chain_db = db((v(xdut.outp) - v(xdut.outn)) / input)
    let first_db = db((v(xdut.o1p) - v(xdut.o1n)) / input)
    let second_db = db((v(xdut.o2p) - v(xdut.o2n)) / (v(xdut.o1p) - v(xdut.o1n)))
    meas ac chain_gain_db find chain_db at=10k
    meas ac stage1_db find first_db at=10k
    meas ac stage2_db find second_db at=10k
    let output = v(xdut.outp) - v(xdut.outn)
    wrdata output.dat output
    alter vsettle dc = 1.2
    ac dec 50 1k 1g
    let low_db = db((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.ref)))
    meas ac low_gain_db find low_db at=10k
}

# Pair, cascode and tail drain-source voltages with the whole offset-loop tail sunk from det and
# from ref, scaled with the reference current as the detector scales it.
proc headroom_deck {tail} {
    set netlist [schematic_deck ff_hot]
    lappend netlist [format "isinkdet xdut.det 0 dc %.6g" $tail] [format "isinkref xdut.ref 0 dc %.6g" $tail]
    set control [list op "let det_v = v(xdut.det)" {echo "det_v = $&det_v"}]
    foreach k {1 2 3 4} plus {o1p o2p o3p outp} minus {o1n o2n o3n outn} {
        lappend control "let a${k}_pair_vds_p = v(xdut.$plus) - v(xdut.t$k)" \
            "let a${k}_pair_vds_n = v(xdut.$minus) - v(xdut.t$k)" \
            "let a${k}_cascode_vds = v(xdut.t$k) - v(xdut.u$k)" \
            "let a${k}_tail_vds = v(xdut.u$k)"
        foreach name [list a${k}_pair_vds_p a${k}_pair_vds_n a${k}_cascode_vds a${k}_tail_vds] {
            lappend control "echo \"$name = \$&$name\""
        }
    }
    return [list [join $netlist \n] [join $control \n]]
}

# ac at tt and ff_hot and the headroom point at ff_hot, all at once
if {[catch {
    set folders {}
    foreach corner {tt ff_hot} {
        set netlist [list {*}[schematic_deck $corner] "iinj 0 xdut.det dc 0 ac 1u"]
        lappend folders [wake::ngspice::prepare [file join $work ac_$corner] [join $netlist \n] $acControl \
            -title "chain ac, settle low then high, $corner"]
    }
    set predicted [outcome predicted]
    set reference [lmap corner {tt ff_hot} {dict get $predicted chosen figures $corner reference_ua}]
    set tail [expr {$wake::sizer::offsetTail * [lindex $reference 1] / [lindex $reference 0]}]
    lappend folders [wake::ngspice::prepare [file join $work headroom_ff_hot] {*}[headroom_deck $tail] \
        -title "chain headroom, offset-loop tail on det and ref, ff_hot"]
    set runs [wake::ngspice::launch $folders]
} message]} {
    foreach name {ac_tt ac_ff_hot headroom_ff_hot} {
        dict set outcomes $name [list 1 $message]
    }
} else {
    foreach folder $folders {
        lassign [dict get $runs $folder] code output
        dict set outcomes [file tail $folder] [list [catch {wake::ngspice::check $folder $code $output} result] $result]
    }
}

# -3 dB frequency of the output from its first point, log-linear between sweep points
proc band_of {path} {
    set rows [lmap row [wrdata_rows $path 3] {
        lassign $row frequency real imaginary
        list $frequency [expr {hypot($real, $imaginary)}]
    }]
    set edge [expr {[lindex $rows 0 1] / sqrt(2)}]
    set previous {}
    foreach row $rows {
        lassign $row frequency magnitude
        if {$magnitude < $edge} {
            lassign $previous lastFrequency lastMagnitude
            set fraction [expr {log($lastMagnitude / $edge) / log($lastMagnitude / $magnitude)}]
            return [expr {$lastFrequency * ($frequency / $lastFrequency) ** $fraction}]
        }
        set previous $row
    }
    error "$path does not fall 3 dB by [lindex $rows end 0] Hz"
}

proc linear {decibels} {
    return [expr {10 ** ($decibels / 20.0)}]
}

proc percent {value reference} {
    return [expr {100 * ($value / $reference - 1)}]
}

test chain-chosen-sizing {the sized schematic and sizing file are those of the chosen receiver, whose chain figures work out again} -body {
    set predicted [outcome predicted]
    set chosen [dict get $predicted chosen]
    set netlist [wake::netlist::cell [dict get $chosen detector] [dict get $chosen chain]]
    set written [wake::sizer::read_csv [file join $sizing sizing.csv]]
    set differing {}
    foreach corner $allCorners {
        foreach name {chain_gain_db stage1_db stage2_db low_ratio band_khz det_tau_ns first_tau_ns chain_ua chain_headroom_mv
                tail1_error_pct tail2_error_pct tail3_error_pct tail4_error_pct} {
            set value [wake::sizer::format_value [dict get $predicted figures $corner $name]]
            if {$value != [dict get $written $corner $name]} {
                lappend differing "$corner $name $value against [dict get $written $corner $name]"
            }
        }
    }
    list [string equal $netlist [read_text [file join $sizing wakeup_fe.spice]]] $differing
} -result {1 {}}

# Gain, band and time constants against ac runs of the schematic, each within 10 %. det's time
# constant is taken from det - ref per unit current into det, and that of A1's outputs from A1's
# gain against det - ref, which leaves det's own pole out.
foreach corner {tt ff_hot} {
    test chain-gain-$corner "chain gain at 10 kHz within 10 % of the schematic at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner chain_gain_db]
        set simulated [dict get [outcome ac_$corner] chain_gain_db]
        puts [format "chain gain at %s: %.2f dB predicted, %.2f dB simulated (%+.1f %% of the linear gain)" \
            $corner $predicted $simulated [percent [linear $predicted] [linear $simulated]]]
        close_to [linear $predicted] [linear $simulated] 0.10
    } -result 1

    test chain-stages-$corner "A1 and A2 gains at 10 kHz within 10 % of the schematic at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner]
        set simulated [outcome ac_$corner]
        set result {}
        foreach name {stage1_db stage2_db} {
            set value [dict get $predicted $name]
            set other [dict get $simulated $name]
            puts [format "%s at %s: %.2f dB predicted, %.2f dB simulated (%+.1f %% of the linear gain)" \
                $name $corner $value $other [percent [linear $value] [linear $other]]]
            lappend result [close_to [linear $value] [linear $other] 0.10]
        }
        set result
    } -result {1 1}

    test chain-band-$corner "chain band within 10 % of the schematic at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner band_khz]
        outcome ac_$corner
        set simulated [expr {[band_of [file join $work ac_$corner output.dat]] / 1e3}]
        puts [format "band at %s: %.1f kHz predicted, %.1f kHz simulated (%+.1f %%)" \
            $corner $predicted $simulated [percent $predicted $simulated]]
        close_to $predicted $simulated 0.10
    } -result 1

    test chain-det-tau-$corner "time constant of det within 10 % of the schematic's det - ref at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner det_tau_ns]
        outcome ac_$corner
        set simulated [expr {1e9 / (2 * acos(-1) * [band_of [file join $work ac_$corner input.dat]])}]
        puts [format "det time constant at %s: %.2f ns predicted, %.2f ns simulated (%+.1f %%)" \
            $corner $predicted $simulated [percent $predicted $simulated]]
        close_to $predicted $simulated 0.10
    } -result 1

    test chain-first-tau-$corner "time constant of A1's outputs within 10 % of the schematic's A1 gain against det - ref at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner first_tau_ns]
        outcome ac_$corner
        set simulated [expr {1e9 / (2 * acos(-1) * [band_of [file join $work ac_$corner first.dat]])}]
        puts [format "A1 output time constant at %s: %.2f ns predicted, %.2f ns simulated (%+.1f %%)" \
            $corner $predicted $simulated [percent $predicted $simulated]]
        close_to $predicted $simulated 0.10
    } -result 1

    test chain-low-ratio-$corner "low-gain ratio within 10 % of the schematic with settle high against low at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner low_ratio]
        set simulated [outcome ac_$corner]
        set ratio [linear [expr {[dict get $simulated low_gain_db] - [dict get $simulated chain_gain_db]}]]
        puts [format "low-gain ratio at %s: %.4f predicted, %.4f simulated (%+.1f %%)" \
            $corner $predicted $ratio [percent $predicted $ratio]]
        close_to $predicted $ratio 0.10
    } -result 1

    test chain-current-$corner "chain current within 10 % of the tails' drain currents in the schematic at $corner" -body {
        set predicted [dict get [outcome predicted] figures $corner chain_ua]
        set simulated [dict get [outcome ac_$corner] chain_ua]
        puts [format "chain current at %s: %.3f uA predicted, %.3f uA simulated (%+.1f %%)" \
            $corner $predicted $simulated [percent $predicted $simulated]]
        close_to $predicted $simulated 0.10
    } -result 1
}

# headroom table against the operating point with the offset-loop tail on det and ref
test chain-headroom-ff_hot {every drain-source voltage of the chain's headroom table within 10 % of the schematic at ff_hot} -body {
    set predicted [dict get [outcome predicted] figures ff_hot]
    set simulated [outcome headroom_ff_hot]
    set lowest [dict get [outcome predicted] chosen figures ff_hot lowest_v]
    set entries [list [list lowest_v $lowest [dict get $simulated det_v]]]
    dict for {name limits} [dict get $predicted chain_margins] {
        set have [lindex $limits 0]
        if {[string match *_pair_vds $name]} {
            lappend entries [list ${name}_p $have [dict get $simulated ${name}_p]] \
                [list ${name}_n $have [dict get $simulated ${name}_n]]
        } else {
            lappend entries [list $name $have [dict get $simulated $name]]
        }
    }
    set outside {}
    foreach entry $entries {
        lassign $entry name have other
        puts [format "headroom at ff_hot: %-18s %6.1f mV predicted, %6.1f mV simulated (%+.1f %%)" \
            $name [expr {$have * 1e3}] [expr {$other * 1e3}] [percent $have $other]]
        if {![close_to $have $other 0.10]} {
            lappend outside $name
        }
    }
    list [llength $entries] $outside
} -result {17 {}}

# worst corner of each chain figure, the worst value at the second corner and then at the third
foreach {name sense least middle greatest} {
    chain_gain_db least 60.7 65.9 73.4
    chain_headroom_mv least 2.7 36 52
    band_khz least 200.1 317 546
    s_sigma least 3.2 5.7 10.5
    chain_ua greatest 3.6 6.6 11.7
    det_tau_ns greatest 7.0 9.9 13.9
    first_tau_ns greatest 15.5 22.3 32.1
} {
    set rising [dict create tt [dict create $name $middle] ss_cold [dict create $name $least] \
        ff_hot [dict create $name $greatest]]
    set falling [dict create tt [dict create $name $middle] ss_cold [dict create $name $greatest] \
        ff_hot [dict create $name $least]]
    if {$sense eq "least"} {
        set expected [list [list ss_cold $least] [list ff_hot $least]]
    } else {
        set expected [list [list ff_hot $greatest] [list ss_cold $greatest]]
    }
    test chain-worst-of-$name "worst $name is the $sense over three corners, in both orders" -body {
        list [wake::sizer::worst_of $rising $name] [wake::sizer::worst_of $falling $name]
    } -result $expected
}

# refusals just past each limit and just inside it
proc chain_figures {changes} {
    set figures {}
    foreach corner $::allCorners {
        set values {chain_gain_db 65 chain_headroom_mv 40 band_khz 300 det_tau_ns 10 first_tau_ns 20
            chain_noise_v2 1e-10 detector_noise_v2 1e-9}
        if {[dict exists $changes $corner]} {
            set values [dict merge $values [dict get $changes $corner]]
        }
        dict set figures $corner $values
    }
    return $figures
}

foreach {name changes expected} {
    none {} {}
    gain_under {ss_hot {chain_gain_db 59.99}} {{chain gain 59.99 dB at ss_hot}}
    gain_over {ss_hot {chain_gain_db 60.01}} {}
    gain_at {ss_hot {chain_gain_db 60}} {}
    gain_rounded {ss_hot {chain_gain_db 59.999}} {{chain gain 59.999 dB at ss_hot}}
    gain_least {ss_hot {chain_gain_db 59.5} ff_hot {chain_gain_db 59.9}} {{chain gain 59.50 dB at ss_hot}}
    gain_least_exchanged {ss_hot {chain_gain_db 59.9} ff_hot {chain_gain_db 59.5}} {{chain gain 59.50 dB at ff_hot}}
    headroom_under {ff_hot {chain_headroom_mv -0.1}} {{chain headroom -0.1 mV at ff_hot}}
    headroom_over {ff_hot {chain_headroom_mv 0.1}} {}
    tau_over {ss_cold {det_tau_ns 15.01}} {{det time constant 15.01 ns at ss_cold}}
    tau_under {ss_cold {det_tau_ns 14.99}} {}
    tau_at {ss_cold {det_tau_ns 15}} {}
    tau_rounded {ss_cold {det_tau_ns 15.001}} {{det time constant 15.001 ns at ss_cold}}
    tau_greatest {ss_cold {det_tau_ns 15.5} ff_hot {det_tau_ns 15.2}} {{det time constant 15.50 ns at ss_cold}}
    tau_greatest_exchanged {ss_cold {det_tau_ns 15.2} ff_hot {det_tau_ns 15.5}} {{det time constant 15.50 ns at ff_hot}}
    first_tau_over {ss_cold {first_tau_ns 25.01}} {{A1 output time constant 25.01 ns at ss_cold}}
    first_tau_under {ss_cold {first_tau_ns 24.99}} {}
    first_tau_at {ss_cold {first_tau_ns 25}} {}
    first_tau_rounded {ss_cold {first_tau_ns 25.001}} {{A1 output time constant 25.001 ns at ss_cold}}
    first_tau_greatest {ss_cold {first_tau_ns 26} ff_hot {first_tau_ns 25.5}} {{A1 output time constant 26.00 ns at ss_cold}}
    first_tau_greatest_exchanged {ss_cold {first_tau_ns 25.5} ff_hot {first_tau_ns 26}} {{A1 output time constant 26.00 ns at ff_hot}}
    band_under {ss_cold {band_khz 199.9}} {{band 199.9 kHz at ss_cold}}
    band_over {ss_cold {band_khz 200.1}} {}
    noise_over {tt {chain_noise_v2 2.01e-10}} {{chain noise 0.201 of the detector's at tt}}
    noise_under {tt {chain_noise_v2 1.99e-10}} {}
    every_limit {
        ss_cold {band_khz 199.9 det_tau_ns 15.01 first_tau_ns 25.01} ss_hot {chain_gain_db 59.99}
        ff_cold {chain_noise_v2 2.01e-10} ff_hot {chain_headroom_mv -0.1}
    } {
        {chain gain 59.99 dB at ss_hot} {chain headroom -0.1 mV at ff_hot} {det time constant 15.01 ns at ss_cold}
        {A1 output time constant 25.01 ns at ss_cold} {band 199.9 kHz at ss_cold}
        {chain noise 0.201 of the detector's at ff_cold}
    }
} {
    test chain-refusals-$name "chain refusals with $name" -body {
        wake::chain::refusals [chain_figures $changes]
    } -result [list {*}$expected]
}

foreach {name corner figure value message} {
    no_gain ss_hot chain_gain_db {} {corner ss_hot has no chain_gain_db}
    no_band ff_cold band_khz {} {corner ff_cold has no band_khz}
    no_tau tt det_tau_ns {} {corner tt has no det_tau_ns}
    no_first_tau ff_hot first_tau_ns {} {corner ff_hot has no first_tau_ns}
    garbled_first_tau ss_hot first_tau_ns 2O.5 {corner ss_hot has first_tau_ns = 2O.5, which is no number}
    garbled_band ss_cold band_khz 3OO {corner ss_cold has band_khz = 3OO, which is no number}
    no_noise tt chain_noise_v2 {} {*chain_noise_v2*}
} {
    test chain-refusals-fails-$name "chain refusals with $figure $name at $corner fail" -body {
        set figures [chain_figures {}]
        if {$value eq ""} {
            dict unset figures $corner $figure
        } else {
            dict set figures $corner $figure $value
        }
        wake::chain::refusals $figures
    } -returnCodes error -match glob -result $message
}

# garbled chain entries in a sizing file
set header [join $wake::sizer::columns ,]
set detectorHeader [join [lrange $wake::sizer::columns 0 [lsearch $wake::sizer::columns chain_gain_db]-1] ,]
set bandless [join [lsearch -all -inline -not -exact $wake::sizer::columns band_khz] ,]
set firstTauless [join [lsearch -all -inline -not -exact $wake::sizer::columns first_tau_ns] ,]
foreach {name message} [list \
    band_not_number {%s line 5 band_khz is not a number: 294.62k} \
    band_nan {%s line 5 band_khz is not a number: NaN} \
    gain_empty {%s line 7 chain_gain_db is not a number: } \
    first_tau_not_number {%s line 4 first_tau_ns is not a number: 32.123 ns} \
    no_band_column "%s has the header \"$bandless\", not the sizing's columns" \
    no_first_tau_column "%s has the header \"$firstTauless\", not the sizing's columns" \
    detector_only "%s has the header \"$detectorHeader\", not the sizing's columns" \
] {
    set path [file join $cases $name.csv]
    test chain-csv-fails-$name "read_csv refuses a sizing with $name" -body {
        wake::sizer::read_csv $path
    } -returnCodes error -result [format $message $path]
}

test chain-infeasible-outside {a candidate outside the grids is passed over} -body {
    list [wake::chain::infeasible "current density 1.2e-07 A/um lies outside the chain's pair curves, 1.4e-07 to 3e-05 A/um"] \
        [wake::chain::infeasible "a load of 900 kohm needs 2 segments of 95.5 um, outside 3 um to 80 um"]
} -result {{} {}}

test chain-infeasible-other {any other error of a candidate stops the sizing} -body {
    wake::chain::infeasible {can't read "gain": no such variable}
} -returnCodes error -result {can't read "gain": no such variable}

cleanupTests
