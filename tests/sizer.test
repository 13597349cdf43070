package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
set work [file join $root build sizer_tests]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases sizer]
set builtTables $wake::gmid::tables
set allCorners {tt ss_cold ss_hot ff_cold ff_hot}

# every corner with the same figures, changed where named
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

# nep is one figure for every corner or one for each, in the order of allCorners
proc candidate {name det nep {refused {}}} {
    if {[llength $nep] == 1} {
        set nep [lrepeat [llength $::allCorners] $nep]
    }
    set changes {}
    foreach corner $::allCorners value $nep {
        dict set changes $corner nep_pw $value
    }
    dict set changes ff_hot det_ua $det
    return [dict create point [dict create name $name] figures [corner_figures $changes] refusals $refused]
}

proc chosen {candidates} {
    return [dict get [wake::sizer::choose $candidates] point name]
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

test sizer-worst-all {each figure's worst corner at once} -body {
    set figures {
        tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35}
        ss_cold {responsivity_vpw 2100 headroom_mv 60 nep_pw 25 idd_ua 30}
        ff_hot {responsivity_vpw 2300 headroom_mv 20 nep_pw 22 idd_ua 38}
    }
    set worst [wake::sizer::worst $figures]
    lmap name {responsivity_vpw headroom_mv nep_pw idd_ua} {dict get $worst $name}
} -result {{ss_cold 2100} {ff_hot 20} {ss_cold 25} {ff_hot 38}}

test sizer-worst-all-exchanged {ss_cold and ff_hot exchanged, so every worst corner moves} -body {
    set figures {
        tt {responsivity_vpw 2500 headroom_mv 40 nep_pw 20 idd_ua 35}
        ss_cold {responsivity_vpw 2300 headroom_mv 20 nep_pw 22 idd_ua 38}
        ff_hot {responsivity_vpw 2100 headroom_mv 60 nep_pw 25 idd_ua 30}
    }
    set worst [wake::sizer::worst $figures]
    lmap name {responsivity_vpw headroom_mv nep_pw idd_ua} {dict get $worst $name}
} -result {{ff_hot 2100} {ss_cold 20} {ff_hot 25} {ss_cold 38}}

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
} {
    test sizer-worst-fails-$name "worst refuses $name figures" -body $script -returnCodes error -result $message
}

# refusals just past each limit and just inside it
foreach {name changes expected} {
    none {} {}
    responsivity_under {ss_hot {responsivity_vpw 1999}} {{responsivity 1999 V/W at ss_hot}}
    responsivity_over {ss_hot {responsivity_vpw 2001}} {}
    headroom_under {ff_hot {headroom_mv -0.1}} {{headroom -0.1 mV at ff_hot}}
    headroom_over {ff_hot {headroom_mv 0.1}} {}
    budget_over {ff_hot {det_ua 82.9}} {{detector and replica 165.8 uA at ff_hot, above 165.7 uA}}
    budget_under {ff_hot {det_ua 82.8}} {}
    current_over {ss_cold {idd_ua 47.6}} {{current 47.6 uA at ss_cold}}
    current_under {ss_cold {idd_ua 47.4}} {}
    gate_over {ff_cold {gate_f 4.34e-13}} {{gate capacitance 0.434 pF at ff_cold}}
    gate_under {ff_cold {gate_f 4.33e-13}} {}
    loss_over {ss_hot {carrier_loss_pct 1.51}} {{carrier loss 1.51 % at ss_hot}}
    loss_under {ss_hot {carrier_loss_pct 1.49}} {}
    responsivity_rounded {ss_hot {responsivity_vpw 1999.6}} {{responsivity 1999.6 V/W at ss_hot}}
    responsivity_close {ss_hot {responsivity_vpw 1999.996}} {{responsivity 1999.996 V/W at ss_hot}}
    headroom_rounded {ff_hot {headroom_mv -0.04}} {{headroom -0.04 mV at ff_hot}}
    budget_rounded {ff_hot {det_ua 82.86}} {{detector and replica 165.72 uA at ff_hot, above 165.7 uA}}
    current_rounded {ss_cold {idd_ua 47.54}} {{current 47.54 uA at ss_cold}}
    gate_rounded {ff_cold {gate_f 4.3334e-13}} {{gate capacitance 0.43334 pF at ff_cold}}
    loss_rounded {ss_hot {carrier_loss_pct 1.501}} {{carrier loss 1.501 % at ss_hot}}
    every_limit {
        ss_cold {idd_ua 47.6} ss_hot {responsivity_vpw 1999 carrier_loss_pct 1.51} ff_cold {gate_f 4.34e-13}
        ff_hot {headroom_mv -0.1 det_ua 82.9}
    } {
        {responsivity 1999 V/W at ss_hot} {headroom -0.1 mV at ff_hot}
        {detector and replica 165.8 uA at ff_hot, above 165.7 uA} {current 47.6 uA at ss_cold}
        {carrier loss 1.51 % at ss_hot} {gate capacitance 0.434 pF at ff_cold}
    }
} {
    test sizer-refusals-$name "refusals with $name" -body {
        wake::sizer::refusals [corner_figures $changes]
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
    wake::sizer::refusals $figures
} -returnCodes error -match glob -result {*gate_f*}

test sizer-refusals-no-ff_hot {figures without ff_hot fail} -body {
    set figures [corner_figures {}]
    dict unset figures ff_hot
    wake::sizer::refusals $figures
} -returnCodes error -match glob -result {*ff_hot*}

# choice by twice det_ua at ff_hot and the worst NEP
proc front_names {candidates} {
    lmap entry [wake::sizer::front $candidates] {
        list [lindex $entry 0] [dict get [lindex $entry 3] point name]
    }
}

test sizer-front-least-in-bin {least worst NEP within a 10 uA bin of detector and replica current, in both orders} -body {
    set low [candidate low 22 {40 50 45 40 41}]
    set high [candidate high 24 {40 40 45 40 52}]
    list [front_names [list $low $high]] [front_names [list $high $low]]
} -result {{{50 low}} {{50 low}}}

test sizer-front-dominated {a bin of more current with no lower NEP is left off} -body {
    front_names [list [candidate first 15 40] [candidate second 25 40] [candidate third 35 39]]
} -result {{30 first} {70 third}}

test sizer-front-limits {current refusals stay on the front, others leave it} -body {
    front_names [list [candidate current 15 40 {{current 48.0 uA at ff_hot}}] \
        [candidate budget 25 30 {{detector and replica 170.0 uA at ff_hot, above 165.7 uA}}] \
        [candidate headroom 35 20 {{headroom -1.0 mV at ff_hot}}] \
        [candidate loss 45 10 {{carrier loss 1.60 % at tt}}]]
} -result {{30 current} {50 budget}}

test sizer-choose-least-current {least current among those reaching the goal, in both orders} -body {
    set less [candidate less 30 17]
    set more [candidate more 40 15]
    list [chosen [list $less $more]] [chosen [list $more $less]]
} -result {less less}

test sizer-choose-goal-edge {17.8 pW/rtHz reaches the goal and 17.81 does not} -body {
    set inside [candidate inside 45 17.8]
    set outside [candidate outside 10 17.81]
    list [chosen [list $inside $outside]] [chosen [list $outside $inside]]
} -result {inside inside}

test sizer-choose-goal-worst-corner {a candidate reaches the goal only at its worst corner} -body {
    set cheap [candidate cheap 20 {15 15 15 15 19}]
    set even [candidate even 35 17]
    list [chosen [list $cheap $even]] [chosen [list $even $cheap]]
} -result {even even}

test sizer-choose-current-tie {equal current goes to the lesser NEP} -body {
    set higher [candidate higher 30 17]
    set lower [candidate lower 30 16]
    list [chosen [list $higher $lower]] [chosen [list $lower $higher]]
} -result {lower lower}

test sizer-choose-refused {a refused candidate is passed over} -body {
    set refused [candidate refused 10 10 {{headroom -1.0 mV at ff_hot}}]
    set kept [candidate kept 30 17]
    list [chosen [list $refused $kept]] [chosen [list $kept $refused]]
} -result {kept kept}

test sizer-choose-least-nep {least worst NEP when none reaches the goal, in both orders} -body {
    set noisy [candidate noisy 30 25]
    set quiet [candidate quiet 45 20]
    list [chosen [list $noisy $quiet]] [chosen [list $quiet $noisy]]
} -result {quiet quiet}

test sizer-choose-least-nep-worst-corner {the NEP compared is each candidate's worst} -body {
    set uneven [candidate uneven 20 {18 18 18 18 30}]
    set even [candidate even 45 22]
    list [chosen [list $uneven $even]] [chosen [list $even $uneven]]
} -result {even even}

test sizer-choose-ceiling {100 uA at ff_hot is under the ceiling and 100.1 uA is not} -body {
    set under [candidate under 45 20]
    set over [candidate over 50.05 18]
    set edge [candidate edge 50 19]
    list [chosen [list $under $over $edge]] [chosen [list $edge $over $under]]
} -result {edge edge}

test sizer-choose-nep-tie {equal worst NEP goes to the lesser current} -body {
    set more [candidate more 40 20]
    set less [candidate less 35 20]
    list [chosen [list $more $less]] [chosen [list $less $more]]
} -result {less less}

foreach {name candidates} [list \
    refused [list [candidate first 30 17 {{current 48.0 uA at tt}}] \
        [candidate second 40 20 {{gate capacitance 0.44 pF at ff_hot}}]] \
    empty {} \
] {
    test sizer-choose-fails-$name "no choice among $name candidates" -body {
        wake::sizer::choose $candidates
    } -returnCodes error -result {no candidate holds every limit}
}

# candidates that hold every limit but lie over the ceiling are named as such
proc over_ceiling {candidates} {
    catch {wake::sizer::choose $candidates} message
    return $message
}

test sizer-choose-fails-over_ceiling {no choice among candidates over the ceiling, the least named in both orders} -body {
    set first [candidate first 60 20]
    set second [candidate second 55 25]
    list [over_ceiling [list $first $second]] [over_ceiling [list $second $first]]
} -result [lrepeat 2 {the candidates that hold every limit all miss 17.8 pW/rtHz and lie over the ceiling of 100 uA in detector and replica at ff_hot, the least at 110.0 uA}]

test sizer-choose-fails-over_ceiling-edge {a candidate just over the ceiling and a refused one} -body {
    wake::sizer::choose [list [candidate over 50.002 18] [candidate refused 20 18 {{headroom -1.0 mV at ff_hot}}]]
} -returnCodes error -result {the candidates that hold every limit all miss 17.8 pW/rtHz and lie over the ceiling of 100 uA in detector and replica at ff_hot, the least at 100.004 uA}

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
    set sizing [wake::sizer::read_csv [file join $root tests cases post sizing.csv]]
    lmap corner $allCorners {dict get $sizing $corner responsivity_vpw}
} -result {2000.0 2500.0 1600.0 4000.0 1250.0}

foreach {name message} {
    empty {%s does not begin with the line that names its generator}
    no_generator {%s does not begin with the line that names its generator}
    wrong_header {%s has the header "corner,nep_pw,responsivity_vpw,nep_10k_pw,nep_200k_pw,sensitivity_dbm,idd_ua,det_ua,reference_ua,mirror_error_pct,vg_mv,vc_mv,dp_mv,det_v,headroom_mv", not the sizing's columns}
    short_row {%s line 5 has 14 fields, not 15}
    not_number {%s line 6 nep_pw is not a number: 23.091x}
    unknown_corner {%s line 7 names no corner of the specification: fs_hot}
    repeated_corner {%s line 7 repeats corner ss_hot}
    missing_corner {%s has no row for corner ff_hot}
} {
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
        wake::sizer::bias_resistor $record $target
    } -result $expected
}

foreach {name target} {
    too_short 27200.0
    too_long 326700.0
    far 1e6
} {
    test sizer-bias-resistor-fails-$name "no bias resistor for [format %.0f $target] ohm" -body {
        wake::sizer::bias_resistor $record $target
    } -returnCodes error -result [format \
        "no chain of 2/3/4/5/6 rhigh segments 0.5 um wide and 5 um to 20 um long makes %.0f ohm" $target]
}

cleanupTests
