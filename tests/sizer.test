package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build sizer_tests]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases sizing]
set builtTables $wake::gmid::tables
set allCorners {tt ss_cold ss_hot ff_cold ff_hot}

# every corner with the same detector figures, changed where named
proc corner_figures {changes} {
    set figures {}
    foreach corner $::allCorners {
        set values {responsivity_vpw 3000 headroom_mv 50 nep_pw 30 idd_ua 30 det_ua 20 gate_f 3e-13 carrier_loss_pct 1.0}
        if {[dict exists $changes $corner]} {
            set values [dict merge $values [dict get $changes $corner]]
        }
        dict set figures $corner $values
    }
    return $figures
}

# A receiver of a current at ff_hot and an s/sigma at tt, with a chain that holds its limits
# unless changed. The other corners take 0.6 of the s/sigma. Its refusals are the chain's and
# those given for the detector.
proc receiver {name current ratio {changes {}} {detectorRefusals {}}} {
    set figures {}
    foreach corner $::allCorners {
        set values [dict create idd_ua [expr {$current * 0.6}] s_sigma [expr {$ratio * 0.6}] \
            chain_gain_db 65 chain_headroom_mv 40 band_khz 300 det_tau_ns 10 first_tau_ns 20 chain_noise_v2 1e-10 \
            detector_noise_v2 1e-9]
        if {$corner eq "tt"} {
            dict set values s_sigma $ratio
        }
        if {$corner eq "ff_hot"} {
            dict set values idd_ua $current
        }
        if {[dict exists $changes $corner]} {
            set values [dict merge $values [dict get $changes $corner]]
        }
        dict set figures $corner $values
    }
    return [dict create detector [dict create name $name] chain [dict create name $name] figures $figures \
        refusals [concat $detectorRefusals [wake::chain::refusals $figures]]]
}

proc chosen {receivers {ceiling ""}} {
    set choice [wake::sizer::choose $receivers $ceiling]
    return [list [dict get $choice receiver detector name] [dict get $choice rule]]
}

# worst of one figure, the worst value at the second corner and then at the third
foreach {name sense least middle greatest} {
    responsivity_vpw least 1800 2000 2200
    headroom_mv least -3 4 12
    nep_pw greatest 17.5 19 21
    idd_ua greatest 26 28 31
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
    test sizer-worst-of-$name "worst $name is the $sense over three corners, in both orders" -body {
        list [wake::sizer::worst_of $rising $name] [wake::sizer::worst_of $falling $name]
    } -result $expected
}

test sizer-worst-of-tie {the first corner on a tie} -body {
    wake::sizer::worst_of {tt {nep_pw 20} ss_cold {nep_pw 20} ss_hot {nep_pw 19}} nep_pw
} -result {tt 20}

set worstNames {responsivity_vpw headroom_mv nep_pw idd_ua chain_gain_db chain_headroom_mv band_khz s_sigma chain_ua
    det_tau_ns first_tau_ns}

test sizer-worst-all {each figure's worst corner at once} -body {
    set figures {
        tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35 chain_gain_db 66 chain_headroom_mv 50
            band_khz 310 s_sigma 5.7 chain_ua 6.5 det_tau_ns 9.9 first_tau_ns 22.3}
        ss_cold {responsivity_vpw 2100 headroom_mv 60 nep_pw 25 idd_ua 30 chain_gain_db 61 chain_headroom_mv 70
            band_khz 290 s_sigma 4.1 chain_ua 5.0 det_tau_ns 13.9 first_tau_ns 32.1}
        ff_hot {responsivity_vpw 2300 headroom_mv 20 nep_pw 22 idd_ua 38 chain_gain_db 63 chain_headroom_mv 3
            band_khz 540 s_sigma 4.4 chain_ua 11.7 det_tau_ns 7.0 first_tau_ns 15.5}
    }
    set worst [wake::sizer::worst $figures]
    list [lsort [dict keys $worst]] [lmap name $worstNames {dict get $worst $name}]
} -result [list [lsort $worstNames] [list {ss_cold 2100} {ff_hot 20} {ss_cold 25} {ff_hot 38} {ss_cold 61} {ff_hot 3} \
    {ss_cold 290} {ss_cold 4.1} {ff_hot 11.7} {ss_cold 13.9} {ss_cold 32.1}]]

test sizer-worst-all-exchanged {ss_cold and ff_hot exchanged, so every worst corner moves} -body {
    set figures {
        tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35 chain_gain_db 66 chain_headroom_mv 50
            band_khz 310 s_sigma 5.7 chain_ua 6.5 det_tau_ns 9.9 first_tau_ns 22.3}
        ss_cold {responsivity_vpw 2300 headroom_mv 20 nep_pw 22 idd_ua 38 chain_gain_db 63 chain_headroom_mv 3
            band_khz 540 s_sigma 4.4 chain_ua 11.7 det_tau_ns 7.0 first_tau_ns 15.5}
        ff_hot {responsivity_vpw 2100 headroom_mv 60 nep_pw 25 idd_ua 30 chain_gain_db 61 chain_headroom_mv 70
            band_khz 290 s_sigma 4.1 chain_ua 5.0 det_tau_ns 13.9 first_tau_ns 32.1}
    }
    set worst [wake::sizer::worst $figures]
    lmap name $worstNames {dict get $worst $name}
} -result [list {ff_hot 2100} {ss_cold 20} {ff_hot 25} {ss_cold 38} {ff_hot 61} {ss_cold 3} {ff_hot 290} \
    {ff_hot 4.1} {ss_cold 11.7} {ff_hot 13.9} {ff_hot 32.1}]

foreach {name script message} {
    missing {wake::sizer::worst_of {tt {nep_pw 20} ss_cold {idd_ua 30}} nep_pw}
        {corner ss_cold has no nep_pw}
    text {wake::sizer::worst_of {tt {nep_pw 20} ss_cold {nep_pw 2l.5}} nep_pw}
        {corner ss_cold has nep_pw = 2l.5, which is no number}
    empty {wake::sizer::worst_of {tt {nep_pw 20} ss_cold {nep_pw {}}} nep_pw}
        {corner ss_cold has nep_pw = , which is no number}
    nan {wake::sizer::worst_of {tt {nep_pw NaN} ss_cold {nep_pw 20}} nep_pw}
        {corner tt has nep_pw = NaN, which is no number}
    no_sense {wake::sizer::worst_of {tt {sensitivity_dbm -37}} sensitivity_dbm}
        {no worst is defined for sensitivity_dbm}
    no_corners {wake::sizer::worst_of {} nep_pw}
        {no corners to pick the worst nep_pw from}
    all_missing {wake::sizer::worst {tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35}
        ss_cold {responsivity_vpw 2300 nep_pw 22 idd_ua 38}}}
        {corner ss_cold has no headroom_mv}
    chain_missing {wake::sizer::worst {tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35}
        ss_cold {responsivity_vpw 2300 headroom_mv 20 nep_pw 22 idd_ua 38}}}
        {corner tt has no chain_gain_db}
    first_tau_missing {wake::sizer::worst {tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35 chain_gain_db 66
        chain_headroom_mv 50 band_khz 310 s_sigma 5.7 chain_ua 6.5 det_tau_ns 9.9}}}
        {corner tt has no first_tau_ns}
} {
    test sizer-worst-fails-$name "worst refuses $name figures" -body $script -returnCodes error -result $message
}

# the detector's refusals just past each limit and just inside it
foreach {name changes expected} {
    none {} {}
    responsivity_under {ss_hot {responsivity_vpw 1999}} {{responsivity 1999 V/W at ss_hot}}
    responsivity_over {ss_hot {responsivity_vpw 2001}} {}
    headroom_under {ff_hot {headroom_mv -0.1}} {{headroom -0.1 mV at ff_hot}}
    headroom_over {ff_hot {headroom_mv 0.1}} {}
    budget_over {ff_hot {det_ua 93.9}} {{detector and replica 187.8 uA at ff_hot, above 187.7 uA}}
    budget_under {ff_hot {det_ua 93.8}} {}
    gate_over {ff_cold {gate_f 4.34e-13}} {{gate capacitance 0.434 pF at ff_cold}}
    gate_under {ff_cold {gate_f 4.33e-13}} {}
    loss_over {ss_hot {carrier_loss_pct 1.51}} {{carrier loss 1.51 % at ss_hot}}
    loss_under {ss_hot {carrier_loss_pct 1.49}} {}
    responsivity_rounded {ss_hot {responsivity_vpw 1999.6}} {{responsivity 1999.6 V/W at ss_hot}}
    responsivity_close {ss_hot {responsivity_vpw 1999.996}} {{responsivity 1999.996 V/W at ss_hot}}
    headroom_rounded {ff_hot {headroom_mv -0.04}} {{headroom -0.04 mV at ff_hot}}
    budget_rounded {ff_hot {det_ua 93.86}} {{detector and replica 187.72 uA at ff_hot, above 187.7 uA}}
    gate_rounded {ff_cold {gate_f 4.3334e-13}} {{gate capacitance 0.43334 pF at ff_cold}}
    loss_rounded {ss_hot {carrier_loss_pct 1.501}} {{carrier loss 1.501 % at ss_hot}}
    supply_current {ss_cold {idd_ua 60} ff_hot {idd_ua 190}} {}
    every_limit {
        ss_hot {responsivity_vpw 1999 carrier_loss_pct 1.51} ff_cold {gate_f 4.34e-13}
        ff_hot {headroom_mv -0.1 det_ua 93.9}
    } {
        {responsivity 1999 V/W at ss_hot} {headroom -0.1 mV at ff_hot}
        {detector and replica 187.8 uA at ff_hot, above 187.7 uA}
        {carrier loss 1.51 % at ss_hot} {gate capacitance 0.434 pF at ff_cold}
    }
} {
    test sizer-refusals-$name "refusals with $name" -body {
        wake::detector::refusals [corner_figures $changes]
    } -result [list {*}$expected]
}

test sizer-past {a value is printed past its limit on either side} -body {
    list [wake::sizer::past 1999 2000 below 0] [wake::sizer::past 1999.6 2000 below 0] \
        [wake::sizer::past 2000.4 2000 above 0] [wake::sizer::past 2000.6 2000 above 0] \
        [wake::sizer::past -0.004 0 below 1] [wake::sizer::past 100.01 100 above 1]
} -result {1999 1999.6 2000.4 2001 -0.004 100.01}

test sizer-refusals-no-gate {a corner without its gate capacitance fails} -body {
    set figures [corner_figures {}]
    dict unset figures ff_cold gate_f
    wake::detector::refusals $figures
} -returnCodes error -match glob -result {*gate_f*}

test sizer-refusals-no-ff_hot {figures without ff_hot fail} -body {
    set figures [corner_figures {}]
    dict unset figures ff_hot
    wake::detector::refusals $figures
} -returnCodes error -match glob -result {*ff_hot*}

# limits of the choice, by hand: 200 uA less 12.3 uA for the blocks not yet sized, and
# 2 x 3.5 / (1 - (1 - exp(-2 pi 1.1 kHz 120 us)) / 2) = 7 / 0.71816
test sizer-budget {the current left for detector and chain at ff_hot} -body {
    format %.3f [wake::sizer::budget]
} -result 187.700

test sizer-needed-ratio {s/sigma that both margins of 3.5 sigma need at tt} -body {
    format %.4f [wake::sizer::needed_ratio]
} -result 9.7471

# the margins rule
test sizer-choose-least-current {least current among those reaching the margins, in both orders} -body {
    set less [receiver less 60 10]
    set more [receiver more 80 12]
    list [chosen [list $less $more]] [chosen [list $more $less]]
} -result {{less margins} {less margins}}

test sizer-choose-margins-edge {s/sigma 9.7472 at tt reaches the margins and 9.7470 does not} -body {
    set at [receiver at 90 9.7472]
    set under [receiver under 50 9.7470]
    list [chosen [list $at $under]] [chosen [list $under $at]]
} -result {{at margins} {at margins}}

test sizer-choose-margins-tt {the margins are judged on s/sigma at tt, not at the worst corner} -body {
    set cheap [receiver cheap 50 9.8 {ff_hot {s_sigma 3.0}}]
    set even [receiver even 90 9.9 {ss_cold {s_sigma 9.9} ss_hot {s_sigma 9.9} ff_cold {s_sigma 9.9} ff_hot {s_sigma 9.9}}]
    list [chosen [list $cheap $even]] [chosen [list $even $cheap]]
} -result {{cheap margins} {cheap margins}}

test sizer-choose-current-tie {equal current goes to the greater s/sigma, in both orders} -body {
    set lower [receiver lower 70 9.8]
    set higher [receiver higher 70 10.5]
    list [chosen [list $lower $higher]] [chosen [list $higher $lower]]
} -result {{higher margins} {higher margins}}

# the knee: no receiver reaches the margins
test sizer-choose-knee-edge {with a best of 8.0, s/sigma 7.2 lies within 10 % and 7.1999 does not} -body {
    set best [receiver best 150 8.0]
    set edge [receiver edge 100 7.2]
    set under [receiver under 50 7.1999]
    list [chosen [list $best $edge $under]] [chosen [list $under $edge $best]] \
        [dict get [wake::sizer::choose [list $under $edge $best]] best]
} -result {{edge knee} {edge knee} 8.0}

test sizer-choose-knee-margins-under {s/sigma just under the margins falls to the knee} -body {
    set under [receiver under 90 9.7470]
    set cheap [receiver cheap 60 8.9]
    list [chosen [list $under $cheap]] [chosen [list $cheap $under]]
} -result {{cheap knee} {cheap knee}}

test sizer-choose-knee-least-current {least current among those within the knee, in both orders} -body {
    set less [receiver less 70 7.6]
    set more [receiver more 90 7.9]
    set best [receiver best 120 8.0]
    list [chosen [list $less $more $best]] [chosen [list $best $more $less]]
} -result {{less knee} {less knee}}

test sizer-choose-ratio-tie {equal s/sigma at the knee goes to the lesser current, in both orders} -body {
    set more [receiver more 90 7.5]
    set less [receiver less 80 7.5]
    list [chosen [list $more $less]] [chosen [list $less $more]]
} -result {{less knee} {less knee}}

# the budget, then a given ceiling
test sizer-choose-budget {187.69 uA at ff_hot lies within the budget and 187.71 uA does not} -body {
    set inside [receiver inside 187.69 6.0]
    set outside [receiver outside 187.71 10.0]
    list [chosen [list $inside $outside]] [chosen [list $outside $inside]]
} -result {{inside knee} {inside knee}}

test sizer-choose-ceiling {150 uA at ff_hot lies within a ceiling of 150 uA and 150.01 uA does not} -body {
    set edge [receiver edge 150 6.0]
    set over [receiver over 150.01 10.0]
    list [chosen [list $edge $over] 150] [chosen [list $over $edge] 150] [chosen [list $edge $over]]
} -result {{edge knee} {edge knee} {over margins}}

test sizer-choose-ceiling-over-budget {a ceiling above the budget admits what the budget would not} -body {
    chosen [list [receiver cheap 120 6.0] [receiver dear 190 10.0]] 195
} -result {dear margins}

test sizer-choose-refused {a receiver whose chain is refused is passed over, in both orders} -body {
    set refused [receiver refused 60 11 {ss_hot {chain_gain_db 59.9}}]
    set kept [receiver kept 90 10]
    list [wake::chain::refusals [dict get $refused figures]] [chosen [list $refused $kept]] \
        [chosen [list $kept $refused]]
} -result {{{chain gain 59.90 dB at ss_hot}} {kept margins} {kept margins}}

test sizer-choose-refused-first-tau {a receiver whose A1 outputs settle too slowly is passed over, in both orders} -body {
    set refused [receiver refused 60 11 {ss_cold {first_tau_ns 35.01}}]
    set kept [receiver kept 90 10]
    list [dict get $refused refusals] [chosen [list $refused $kept]] [chosen [list $kept $refused]]
} -result {{{A1 output time constant 35.01 ns at ss_cold}} {kept margins} {kept margins}}

test sizer-choose-refused-detector {a receiver whose detector is refused is passed over, in both orders} -body {
    set refused [receiver refused 60 11 {} {{headroom -0.1 mV at ff_hot}}]
    set kept [receiver kept 90 10]
    list [chosen [list $refused $kept]] [chosen [list $kept $refused]]
} -result {{kept margins} {kept margins}}

foreach {name receivers ceiling message} [list \
    empty {} {} {no receiver holds every limit} \
    all_refused [list [receiver first 60 10 {ss_hot {chain_gain_db 59.99}}] [receiver second 70 10 {} {{carrier loss 1.51 % at ss_hot}}]] {} \
        {no receiver holds every limit} \
    over_budget [list [receiver first 200 9] [receiver second 187.71 8]] {} \
        {every receiver that holds every limit takes more than 187.7 uA at ff_hot, the least 187.71 uA} \
    over_budget_exchanged [list [receiver second 187.71 8] [receiver first 200 9]] {} \
        {every receiver that holds every limit takes more than 187.7 uA at ff_hot, the least 187.71 uA} \
    over_ceiling [list [receiver first 160 9] [receiver second 150.01 8]] 150 \
        {every receiver that holds every limit takes more than 150.0 uA at ff_hot, the least 150.01 uA} \
    over_ceiling_exchanged [list [receiver second 150.01 8] [receiver first 160 9]] 150 \
        {every receiver that holds every limit takes more than 150.0 uA at ff_hot, the least 150.01 uA} \
] {
    test sizer-choose-fails-$name "no choice among $name receivers" -body {
        wake::sizer::choose $receivers $ceiling
    } -returnCodes error -result $message
}

test sizer-choose-fails-no-ratio {a receiver without s/sigma at tt fails} -body {
    set broken [receiver broken 60 10]
    dict unset broken figures tt s_sigma
    wake::sizer::choose [list [receiver kept 90 10] $broken]
} -returnCodes error -match glob -result {*s_sigma*}

# the front: best s/sigma at tt for each 10 uA at ff_hot, rising
proc front_names {receivers} {
    lmap entry [wake::sizer::front $receivers] {
        list [lindex $entry 0] [dict get [lindex $entry 4] detector name]
    }
}

test sizer-front-best-in-bin {greatest s/sigma within a 10 uA bin, in both orders} -body {
    set low [receiver low 62 6.0]
    set high [receiver high 68 6.4]
    list [front_names [list $low $high]] [front_names [list $high $low]]
} -result {{{70 high}} {{70 high}}}

test sizer-front-bin-edge {40 uA falls in the bin up to 40 uA and 40.01 uA in the next} -body {
    front_names [list [receiver edge 40 4.0] [receiver next 40.01 4.5]]
} -result {{40 edge} {50 next}}

test sizer-front-dominated {a bin of more current with no greater s/sigma is left off, an equal one too} -body {
    front_names [list [receiver first 35 5.0] [receiver lower 45 4.8] [receiver equal 55 5.0] [receiver third 65 5.2]]
} -result {{40 first} {70 third}}

test sizer-front-tie-in-bin {equal s/sigma within a bin keeps the first given} -body {
    list [front_names [list [receiver one 61 6.0] [receiver two 69 6.0]]] \
        [front_names [list [receiver two 69 6.0] [receiver one 61 6.0]]]
} -result {{{70 one}} {{70 two}}}

test sizer-front-refused {a refused receiver of greater s/sigma is left off the front, in both orders} -body {
    set kept [receiver kept 62 6.0]
    set refused [receiver refused 68 6.4 {ff_hot {det_tau_ns 15.01}}]
    set detector [receiver detector 65 6.6 {} {{responsivity 1999 V/W at ss_hot}}]
    list [front_names [list $kept $refused $detector]] [front_names [list $detector $refused $kept]]
} -result {{{70 kept}} {{70 kept}}}

test sizer-front-worst {each entry carries its current, s/sigma at tt and worst corner} -body {
    set entry [lindex [wake::sizer::front [list [receiver uneven 72.5 6.0 {ss_hot {s_sigma 2.5}}]]] 0]
    lrange $entry 0 3
} -result {80 72.5 6.0 {ss_hot 2.5}}

# detector and chain figures for wake::sizer::receiver, every chain figure within its limits
proc receiver_parts {{detectorRefusals {}} {changes {}}} {
    set detector {}
    set chain {}
    foreach corner $::allCorners {
        dict set detector $corner {responsivity_vpw 5000 idd_ua 40 flicker_v2 1e-10 white_v2 1e-14}
        set values {chain_ua 10 chain_noise_v2 1e-9 detector_noise_v2 8e-9 chain_flicker_v2 0 chain_white_v2 0
            chain_gain_db 65 chain_headroom_mv 40 band_khz 300 det_tau_ns 10 first_tau_ns 20}
        if {[dict exists $changes $corner]} {
            set values [dict merge $values [dict get $changes $corner]]
        }
        dict set chain $corner $values
    }
    return [list [dict create point {} figures $detector refusals $detectorRefusals] [dict create point {} figures $chain]]
}

# receiver figures by hand: 5000 V/W at 100 nW is 0.5 mV, over sqrt(8e-9 + 1e-9 V^2)
test sizer-receiver-figures {supply current, sigma and s/sigma of detector and chain} -body {
    set receiver [wake::sizer::receiver {*}[receiver_parts]]
    set figures [dict get $receiver figures tt]
    list [format %.1f [dict get $figures idd_ua]] [format %.3f [dict get $figures sigma_uv]] \
        [format %.4f [dict get $figures s_sigma]] [dict get $figures chain_gain_db] [dict get $receiver refusals]
} -result {50.0 94.868 5.2705 65 {}}

test sizer-receiver-refusals {a receiver carries the detector's refusals, then the chain's} -body {
    dict get [wake::sizer::receiver {*}[receiver_parts {{headroom -0.1 mV at ff_hot}} \
        {ss_cold {first_tau_ns 35.01} ff_hot {det_tau_ns 15.01}}]] refusals
} -result {{headroom -0.1 mV at ff_hot} {det time constant 15.01 ns at ff_hot} {A1 output time constant 35.01 ns at ss_cold}}

test sizer-receiver-fails-no-first-tau {a chain without first_tau_ns at one corner fails} -body {
    lassign [receiver_parts] detector chain
    dict unset chain figures ss_hot first_tau_ns
    wake::sizer::receiver $detector $chain
} -returnCodes error -result {corner ss_hot has no first_tau_ns}

# sizing file
proc sizing_figures {} {
    set figures {}
    set index 0
    foreach corner {ff_hot tt ss_cold ss_hot ff_cold} {
        set values {}
        set column 0
        foreach name [lrange $wake::sizer::columns 1 end] {
            dict set values $name [expr {$index * 1000 + $column * 10 + 0.5}]
            incr column
        }
        dict set values sensitivity_dbm [expr {-35.25 - $index}]
        dict set values margins {pair_vds {0.19 0.1}}
        dict set values gate_f 3e-13
        dict set values carrier_loss_pct 1.0
        dict set figures $corner $values
        incr index
    }
    return $figures
}

test sizer-csv-round-trip {a sizing written by write_csv reads back} -body {
    set path [file join $work sizing.csv]
    set figures [sizing_figures]
    wake::sizer::write_csv $path $figures
    set read [wake::sizer::read_csv $path]
    set mismatches {}
    dict for {corner values} $figures {
        foreach name [lrange $wake::sizer::columns 1 end] {
            if {[dict get $read $corner $name] != [dict get $values $name]} {
                lappend mismatches "$corner $name"
            }
        }
    }
    set channel [open $path]
    set first [gets $channel]
    close $channel
    list [lsort [dict keys $read]] $mismatches [string match "# generated by bin/wake size *" $first]
} -result {{ff_cold ff_hot ss_cold ss_hot tt} {} 1}

test sizer-csv-five-digits {write_csv keeps five significant digits} -body {
    set path [file join $work rounded.csv]
    set figures [sizing_figures]
    dict set figures tt responsivity_vpw 4397.2846
    wake::sizer::write_csv $path $figures
    dict get [wake::sizer::read_csv $path] tt responsivity_vpw
} -result 4397.3

test sizer-csv-post-sizing {the post script tests' own sizing reads as a sizing} -body {
    if {[catch {wake::sizer::read_csv [file join $root tests cases post sizing.csv]} sizing]} {
        return $sizing
    }
    lmap corner $allCorners {dict get $sizing $corner responsivity_vpw}
} -result {2000.0 2500.0 1600.0 4000.0 1250.0}

set columns $wake::sizer::columns
foreach {name message} [list \
    empty {%s does not begin with the line that names its generator} \
    no_generator {%s does not begin with the line that names its generator} \
    wrong_header "%s has the header \"[join [lreplace $columns 1 2 nep_pw responsivity_vpw] ,]\", not the sizing's columns" \
    short_row "%s line 5 has [expr {[llength $columns] - 1}] fields, not [llength $columns]" \
    not_number {%s line 6 nep_pw is not a number: 20.112x} \
    unknown_corner {%s line 7 names no corner of the specification: fs_hot} \
    repeated_corner {%s line 7 repeats corner ss_hot} \
    missing_corner {%s has no row for corner ff_hot} \
] {
    set path [file join $cases $name.csv]
    test sizer-csv-fails-$name "read_csv refuses a sizing with $name" -body {
        wake::sizer::read_csv $path
    } -returnCodes error -result [format $message $path]
}

# a sizing with CRLF line ends, on every line or on the last one only
proc crlf_copy {name lines} {
    set in [open [file join $::root tests cases post sizing.csv]]
    set rows [split [string trimright [read $in] \n] \n]
    close $in
    set path [file join $::work $name.csv]
    set out [open $path w]
    fconfigure $out -translation lf
    set number 0
    foreach row $rows {
        incr number
        puts -nonewline $out [expr {$number in $lines ? "$row\r\n" : "$row\n"}]
    }
    close $out
    return $path
}

foreach {name lines first} {crlf {1 2 3 4 5 6 7} 1 crlf_last {7} 7} {
    set path [crlf_copy $name $lines]
    test sizer-csv-fails-$name "read_csv refuses a sizing with CRLF line ends ($name)" -body {
        wake::sizer::read_csv $path
    } -returnCodes error -result "$path has CRLF line ends, the first on line $first, and a sizing file takes LF only"
}

test sizer-csv-fails-missing {read_csv without a file} -body {
    wake::sizer::read_csv [file join $work no_sizing.csv]
} -returnCodes error -result "no sizing file [file join $work no_sizing.csv]"

# gm/ID tables in a folder of the tests' own
proc write_table {folder header rows} {
    file mkdir $folder
    set path [file join $folder [wake::gmid::name sg13_lv_nmos tt 27].csv]
    set channel [open $path w]
    puts $channel "# generated by tests/sizer.test, a small table for the loader's checks"
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    return $path
}

# length 0.5 um and finger 5 um at one drain voltage, 0.4 V
proc table_rows {{withDrain 1}} {
    set rows {}
    for {set step 0} {$step <= 12} {incr step} {
        set gate [format %.1f [expr {$step * 0.1}]]
        set row [list 0.5 5]
        if {$withDrain} {
            lappend row 0.4
        }
        lappend row $gate [format %.6g [expr {1e-10 * exp($step)}]] 20 0.5 100 1e-15 1e-22 1e-23 0.05 0.35 1e-12
        lappend rows $row
    }
    return $rows
}

proc use_tables {folder} {
    file mkdir $folder
    set wake::gmid::tables $folder
    wake::gmid::forget
}

proc restore_tables {} {
    set wake::gmid::tables $::builtTables
    wake::gmid::forget
}

test sizer-table-missing {diode_curve without a gm/ID table} -setup {
    use_tables [file join $work tables none]
} -body {
    wake::sizer::diode_curve tt 5 0.5
} -cleanup {
    restore_tables
} -returnCodes error -result "no table for sg13_lv_nmos tt 27 C ([file join $work tables none sg13_lv_nmos_tt_27C.csv])"

test sizer-table-no-drain-column {a table whose header lacks vds fails in the loader} -setup {
    set folder [file join $work tables no_drain_column]
    use_tables $folder
    set header [lsearch -all -inline -not -exact $wake::gmid::header vds_v]
    set path [write_table $folder $header [table_rows 0]]
} -body {
    list [catch {wake::sizer::diode_curve tt 5 0.5} message options] $message \
        [string match {*(procedure "load" line*} [dict get $options -errorinfo]]
} -cleanup {
    restore_tables
} -result [list 1 "[file join $work tables no_drain_column sg13_lv_nmos_tt_27C.csv] has the header\
    \"[join [lsearch -all -inline -not -exact $wake::gmid::header vds_v] ,]\", not the table's columns" 1]

test sizer-table-one-drain {a table of one drain voltage fails in the lookup at its vds bound} -setup {
    set folder [file join $work tables one_drain]
    use_tables $folder
    write_table $folder $wake::gmid::header [table_rows]
} -body {
    list [catch {wake::sizer::diode_curve tt 5 0.5} message options] $message \
        [string match {*(procedure "bracket" line*(procedure "wake::gmid::lookup" line*} \
            [dict get $options -errorinfo]]
} -cleanup {
    restore_tables
} -result {1 {vds 0.05 V is below the least vds of the table, 0.4 V (sg13_lv_nmos tt 27 C)} 1}

test sizer-table-restored {the built tables' folder is back after the table tests} -body {
    string equal $wake::gmid::tables $builtTables
} -result 1

# smaller helpers
test sizer-interpolate {linear between points and held at the ends} -body {
    set xs {0.0 1.0 3.0}
    lmap {ys x} {{10 20 60} 0.5 {10 20 60} 2 {10 20 60} 1 {10 20 60} -1 {10 20 60} 4 {60 20 10} 2} {
        format %.6g [wake::sizer::interpolate $xs $ys $x]
    }
} -result {15 40 20 10 60 15}

test sizer-interpolate-integers {a grid of integers interpolates as one of reals} -body {
    format %.4f [wake::sizer::interpolate {0 3} {0 10} 1]
} -result 3.3333

set curve [list {0.2 0.3 0.4} {1e-9 1e-8 1e-7} [lmap density {1e-9 1e-8 1e-7} {expr {log($density)}}]]

test sizer-diode-gate {gate voltage geometric between curve points, the ends included} -body {
    lmap density [list 1e-9 [expr {sqrt(1e-9 * 1e-8)}] 1e-8 [expr {sqrt(1e-8 * 1e-7)}] 1e-7] {
        format %.6f [wake::sizer::diode_gate $curve $density]
    }
} -result {0.200000 0.250000 0.300000 0.350000 0.400000}

foreach {name density message} {
    below 0.99e-9 {current density 9.9e-10 A/um lies outside the diode curve, 1e-09 to 1e-07 A/um}
    above 1.01e-7 {current density 1.01e-07 A/um lies outside the diode curve, 1e-09 to 1e-07 A/um}
} {
    test sizer-diode-gate-$name "density just $name the curve fails" -body {
        wake::sizer::diode_gate $curve $density
    } -returnCodes error -result $message
}

# rhigh 0.5 um wide at 2700 ohm/um and 300 ohm, so a chain spans 27.6 kOhm to 325.8 kOhm
set record {rhigh {0.5 {2700.0 300.0}}}

foreach {name target expected} {
    fewest 60e3 {2 11.0}
    more 41285.0 {3 5.0}
    close_enough 150e3 {3 18.4}
    shortest 27500.0 {2 5.0}
    longest 326500.0 {6 20.0}
} {
    test sizer-bias-resistor-$name "bias resistor for [format %.0f $target] ohm" -body {
        wake::detector::bias_resistor $record $target
    } -result $expected
}

foreach {name target} {
    too_short 27200.0
    too_long 326700.0
    far 1e6
} {
    test sizer-bias-resistor-fails-$name "no bias resistor for [format %.0f $target] ohm" -body {
        wake::detector::bias_resistor $record $target
    } -returnCodes error -result [format \
        "no chain of 2/3/4/5/6 rhigh segments 0.5 um wide and 5 um to 20 um long makes %.0f ohm" $target]
}

cleanupTests
