package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
source [file join $root tests cases benches.tcl]
set pi [expr {acos(-1)}]
set clock 800e3

proc share_for_pole {pole} {
    return [expr {1 - exp(-2 * $::pi * $pole / $::clock)}]
}

# peak of e over whole cycles of a unit sine, after the loop has settled
proc sine_peak {frequency k alpha {settle 3000} {cycles 10}} {
    set whole [expr {round($cycles * $::clock / $frequency)}]
    set step [expr {2 * $::pi * $frequency / $::clock}]
    set inputs {}
    for {set n 0} {$n < $settle + $whole} {incr n} {
        lappend inputs [expr {sin($step * $n)}]
    }
    set errors [lrange [wake::loop::normal $inputs 1000 $k $alpha] $settle end]
    return [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}

# one corner near the review's example: A = 1875, G_OF = 0.16, 4.6 fF into 5 pF
set capacitors {int 5e-12 transfer 4.6e-15 settle 100e-15 sample 125e-15 hold 1e-12}
set example {tt {gain 1875 ratio 0.05 g_of 0.16 clip 0.4}}

test loop-k-hand {k = A G_OF C_s / C_int is 0.276 for 1875, 0.16, 4.6 fF and 5 pF} -body {
    set figures [dict get [wake::loop::evaluate $example $capacitors $clock 30e-3] tt]
    list [format %.0f [dict get $figures loop_gain]] [format %.3f [dict get $figures k]] \
        [close_to [dict get $figures k] [wake::link::transfer_fraction 300 4.6e-15 5e-12] 1e-12] \
        [format %.3f [dict get $figures k_settle]]
} -result {300 0.276 1 0.300}

test loop-hold-share-hand {125 fF into 1 pF averages with 1/9 and a pole of 15.00 kHz} -body {
    set alpha [wake::loop::hold_share 125e-15 1e-12]
    list [format %.4f $alpha] [format %.2f [expr {[wake::loop::averaging_pole $alpha $clock] / 1e3}]]
} -result {0.1111 15.00}

# f_HP from the discrete loop
test loop-corner-no-hold {with a hold share of 1, f_HP is the sampled corner of link.tcl within 0.5 %} -body {
    lmap k {0.05 0.28 0.9 1.5 1.99} {
        close_to [wake::loop::corner_frequency $k 1 $clock] [wake::link::loop_corner_sampled $k $clock] 0.005
    }
} -result {1 1 1 1 1}

test loop-corner-hold-lower {a 15 kHz averaging pole at k = 0.28 lowers f_HP below the corner without hold} -body {
    set held [wake::loop::corner_frequency 0.28 [share_for_pole 15e3] $clock]
    set bare [wake::loop::corner_frequency 0.28 1 $clock]
    puts [format "f_HP at k = 0.28: %.1f Hz with a 15 kHz hold, %.1f Hz without" $held $bare]
    list [expr {$held < $bare}] [expr {$held > 0.8 * $bare}]
} -result {1 1}

test loop-corner-slower-hold {a slower hold lowers f_HP further} -body {
    set fast [wake::loop::corner_frequency 0.28 [share_for_pole 15e3] $clock]
    set slow [wake::loop::corner_frequency 0.28 [share_for_pole 5e3] $clock]
    expr {$slow < $fast}
} -result 1

test loop-corner-periods {the period-by-period loop with its hold peaks at 1/sqrt(2) at f_HP, within 0.5 %} -body {
    set alpha [share_for_pole 15e3]
    set corner [wake::loop::corner_frequency 0.28 $alpha $clock]
    list [close_to [sine_peak $corner 0.28 $alpha] [expr {sqrt(0.5)}] 0.005] \
        [expr {[sine_peak [expr {0.9 * $corner}] 0.28 $alpha] < sqrt(0.5)}] \
        [expr {[sine_peak [expr {1.1 * $corner}] 0.28 $alpha] > sqrt(0.5)}]
} -result {1 1 1}

test loop-corner-periods-no-hold {the period-by-period loop without hold peaks at 1/sqrt(2) at the sampled corner} -body {
    close_to [sine_peak [wake::link::loop_corner_sampled 0.9 $clock] 0.9 1] [expr {sqrt(0.5)}] 0.005
} -result 1

test loop-corner-fast {f_HP takes under 50 ms} -body {
    set alpha [share_for_pole 15e3]
    expr {[lindex [time {wake::loop::corner_frequency 0.28 $alpha $clock} 5] 0] < 50e3}
} -result 1

test loop-normal-target {a constant offset settles to e = y_t / A} -body {
    set errors [wake::loop::normal [lrepeat 4000 30e-3] 1000 0.28 [share_for_pole 15e3] -target -0.03]
    list [format %.6f [lindex $errors 0]] [close_to [lindex $errors end] -30e-6 1e-6]
} -result {0.030000 1}

# settle count
test loop-settle-halving {k_s = 0.5 unclipped halves e every period, 30 mV to 0.1 mV in 9 periods} -body {
    # 30 mV / 2^8 = 0.117 mV, 30 mV / 2^9 = 0.059 mV
    wake::loop::settle_count 30e-3 0.5 1000 0.1 1e3 -tolerance 1e-4
} -result 9

test loop-settle-clipped {k_s = 0.5 clipped at 1 mV at det falls 0.5 mV a period, then halves to 10 uV} -body {
    # 58 periods to 1 mV, then 1 mV / 2^7 = 7.8 uV
    wake::loop::settle_count 30e-3 0.5 1000 0.1 0.1
} -result 65

test loop-settle-negative {a negative offset settles in as many periods} -body {
    wake::loop::settle_count -30e-3 0.5 1000 0.1 0.1
} -result 65

test loop-settle-target {e settles to y_ts / A_s} -body {
    # A_s = 100, so e_t = 1 mV, and 29 mV halves to 0.057 mV in 9 periods
    wake::loop::settle_count 30e-3 0.5 1000 0.1 1e3 -tolerance 1e-4 -target 0.1
} -result 9

test loop-settle-inside {an offset within the tolerance counts no period} -body {
    wake::loop::settle_count 1e-5 0.5 1000 0.1 0.1
} -result 0

test loop-settle-limit-inside {9 periods settle under a limit of 9} -body {
    wake::loop::settle_count 30e-3 0.5 1000 0.1 1e3 -tolerance 1e-4 -limit 9
} -result 9

test loop-settle-limit-past {9 periods do not settle under a limit of 8} -body {
    wake::loop::settle_count 30e-3 0.5 1000 0.1 1e3 -tolerance 1e-4 -limit 8
} -returnCodes error -result {an offset of 0.03 V does not settle within 0.0001 of the target in 8 periods}

test loop-settle-ringing {k_s = 1.999 rings down within the default count limit} -body {
    # |1 - k_s| = 0.999 takes ln(300) / 0.001 periods
    set count [wake::loop::settle_count 30e-3 1.999 1000 0.1 1e3 -tolerance 1e-4]
    expr {abs($count - log(300) / -log(0.999)) < 1}
} -result 1

test loop-settle-slow {k_s of 1e-4 does not settle in 10000 periods} -body {
    wake::loop::settle_count 30e-3 1e-4 1000 0.1 1e3 -tolerance 1e-4
} -returnCodes error -result {an offset of 0.03 V does not settle within 0.0001 of the target in 10000 periods}

test loop-settle-unstable {k_s of 2 is refused} -body {
    wake::loop::settle_count 30e-3 2 1000 0.1 0.1
} -returnCodes error -result {settle transfer fraction 2.0 is 2 or more, where the settle loop is unstable}

# five corners with a 2:1 spread of A G_OF at most
set design {
    tt      {gain 1875 ratio 0.05 g_of 0.16 clip 0.4}
    ss_cold {gain 1500 ratio 0.06 g_of 0.15 clip 0.35}
    ss_hot  {gain 1200 ratio 0.06 g_of 0.16 clip 0.35}
    ff_cold {gain 2500 ratio 0.04 g_of 0.15 clip 0.45}
    ff_hot  {gain 1600 ratio 0.05 g_of 0.17 clip 0.45}
}

test loop-design-kept {a five-corner design within every limit, in under 1.5 s} -body {
    set spent [lindex [time {set figures [wake::loop::evaluate $design $capacitors $clock 30e-3]}] 0]
    dict for {corner values} $figures {
        dict with values {}
        puts [format "%-8s A*G_OF %.0f, k %.3f, k_s %.3f, f_HP %.0f Hz, f_avg %.0f Hz, ratio %.1f, %d periods" \
            $corner $loop_gain $k $k_settle $f_hp_hz $f_avg_hz $pole_ratio $settle_periods]
    }
    list [wake::loop::refusals $figures 3e-6 25e3] [expr {$spent < 1.5e6}] \
        [lindex [dict get [wake::loop::picks $figures] settle_greatest] 0]
} -result {{} 1 ss_hot}

test loop-design-corners-agree {f_HP at each corner is that of its own k and hold share} -body {
    set figures [wake::loop::evaluate $design $capacitors $clock 30e-3]
    set alpha [wake::loop::hold_share 125e-15 1e-12]
    lmap corner [dict keys $figures] {
        close_to [dict get $figures $corner f_hp_hz] \
            [wake::loop::corner_frequency [dict get $figures $corner k] $alpha $clock] 1e-12
    }
} -result {1 1 1 1 1}

# refusals on figures set by hand, one limit at a time
proc figures {args} {
    set result {}
    foreach corner {tt ss_cold ff_hot} gain {300 250 350} {
        dict set result $corner [dict create loop_gain $gain k 0.3 k_settle 0.3 f_hp_hz 1000.0 \
            f_avg_hz 15000.0 pole_ratio 15.0 settle_periods 40]
    }
    foreach {corner name value} $args {
        dict set result $corner $name $value
    }
    return $result
}

proc refused {args} {
    return [wake::loop::refusals [figures {*}$args] 3e-6 25e3]
}

test loop-refusals-none {the base figures are kept} -body {
    refused
} -result {}

foreach {name change message} {
    corner_high {ss_cold f_hp_hz 2110} {f_HP 2.110 kHz at ss_cold, above 2.1 kHz}
    corner_low {ff_hot f_hp_hz 495} {f_HP 0.495 kHz at ff_hot, below 0.5 kHz}
    corner_high_close {tt f_hp_hz 2100.4} {f_HP 2.1004 kHz at tt, above 2.1 kHz}
    k_over {ff_hot k 1.001} {k 1.001 at ff_hot, of the greatest A*G_OF, 1 or more}
    k_one {ff_hot k 1.0} {k 1 at ff_hot, of the greatest A*G_OF, 1 or more}
    k_settle_over {ff_hot k_settle 1.001} {k_s 1.001 at ff_hot, of the greatest A*G_OF, 1 or more}
    pole_under {tt pole_ratio 4.99} {f_avg/f_HP 4.99 at tt, below 5}
    spread_over {ss_cold loop_gain 174} {A*G_OF spread 2.01 (ff_hot over ss_cold), above 2}
} {
    test loop-refusals-$name "refused just past the limit: $change" -body {
        refused {*}$change
    } -result [list $message]
}

foreach {name change} {
    corner_high {ss_cold f_hp_hz 2090}
    corner_low {ff_hot f_hp_hz 505}
    corner_edges {ff_hot f_hp_hz 500 tt f_hp_hz 2100}
    k_under {ff_hot k 0.999}
    k_settle_under {ff_hot k_settle 0.999}
    pole_over {tt pole_ratio 5.01}
    spread_under {ss_cold loop_gain 176}
} {
    test loop-kept-$name "kept just inside the limit: $change" -body {
        refused {*}$change
    } -result {}
}

test loop-refusals-range {59.9 mV of A_OF range is refused, 60.1 mV kept} -body {
    list [wake::loop::refusals [figures] 3e-6 [expr {59.9e-3 / 3e-6}]] \
        [wake::loop::refusals [figures] 3e-6 [expr {60.1e-3 / 3e-6}]]
} -result {{{A_OF range 59.9 mV at ss_cold, below 60 mV}} {}}

test loop-refusals-several {every limit that is missed gives its reason} -body {
    llength [refused tt f_hp_hz 2200 ff_hot k 1.2 tt pole_ratio 3]
} -result 3

# corner picks with unequal values, in both orders
proc two {first second} {
    set result {}
    foreach {corner values} [list $first [lindex [figures] 1] $second [lindex [figures] 1]] {
        dict set result $corner $values
    }
    return $result
}

foreach {name field low high} {
    f_hp f_hp_hz 800.0 1200.0
    loop_gain loop_gain 250.0 320.0
    k k 0.25 0.32
    k_settle k_settle 0.2 0.35
    pole_ratio pole_ratio 9.0 12.0
    settle settle_periods 30 45
} {
    test loop-picks-$name "least and greatest $field in both orders" -body {
        set results {}
        foreach order {{a b} {b a}} {
            set figures [two {*}$order]
            dict set figures a $field $low
            dict set figures b $field $high
            set picked [wake::loop::picks $figures]
            set keys [lmap key [list ${name}_least ${name}_greatest] {
                if {![dict exists $picked $key]} continue
                set key
            }]
            lappend results [lmap key $keys {list $key [dict get $picked $key]}]
        }
        lsort -unique $results
    } -result [dict get {
        f_hp {{{f_hp_least {a 800.0}} {f_hp_greatest {b 1200.0}}}}
        loop_gain {{{loop_gain_least {a 250.0}} {loop_gain_greatest {b 320.0}}}}
        k {{{k_greatest {b 0.32}}}}
        k_settle {{{k_settle_greatest {b 0.35}}}}
        pole_ratio {{{pole_ratio_least {a 9.0}}}}
        settle {{{settle_greatest {b 45}}}}
    } $name]
}

test loop-refusals-k-order {k is taken at the corner of greatest A*G_OF in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set figures [two {*}$order]
        dict set figures a loop_gain 250
        dict set figures b loop_gain 320
        dict set figures b k 1.01
        lappend results [wake::loop::refusals $figures 3e-6 25e3]
    }
    lsort -unique $results
} -result {{{k 1.01 at b, of the greatest A*G_OF, 1 or more}}}

test loop-refusals-spread-order {the spread names greatest over least in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set figures [two {*}$order]
        dict set figures a loop_gain 150
        dict set figures b loop_gain 302
        lappend results [wake::loop::refusals $figures 3e-6 25e3]
    }
    lsort -unique $results
} -result {{{A*G_OF spread 2.01 (b over a), above 2}}}

test loop-picks-tie {a tie picks the first corner} -body {
    dict get [wake::loop::picks [figures]] f_hp_least
} -result {tt 1000.0}

# MIM plates: C = 1.5e-3 s^2 + 4 * 40e-12 s
test loop-mim-side {5 pF is a square of 57.7 um} -body {
    set a 1.5e-3
    set b 160e-12
    set hand [expr {(-$b + sqrt($b ** 2 + 4 * $a * 5e-12)) / (2 * $a)}]
    set side [wake::loop::plate_side 5e-12]
    list [format %.1f [expr {$side * 1e6}]] [close_to $side $hand 1e-12] \
        [close_to $side [expr {sqrt(5e-12 / $a)}] 0.002]
} -result {57.7 1 1}

test loop-mim-area {5 pF and two 100 fF plates sum to 3459 um^2} -body {
    # 57.681^2 + 2 * 8.112^2 um^2, against 3467 um^2 without the perimeter
    format %.0f [expr {[wake::loop::mim_area {5e-12 100e-15 100e-15}] * 1e12}]
} -result 3459

# garbled inputs
set missing [dict remove $capacitors hold]
set negative [dict replace $capacitors transfer -4.6e-15]
foreach {name script message} {
    gain-text {wake::loop::evaluate {tt {gain high ratio 0.05 g_of 0.16 clip 0.4}} $capacitors 800e3 30e-3}
        {gain at tt is not a number: high}
    gain-missing {wake::loop::evaluate {tt {ratio 0.05 g_of 0.16 clip 0.4}} $capacitors 800e3 30e-3}
        {corner tt has no gain}
    clip-zero {wake::loop::evaluate {tt {gain 1875 ratio 0.05 g_of 0.16 clip 0}} $capacitors 800e3 30e-3}
        {clip at tt must be positive: 0}
    corners-none {wake::loop::evaluate {} $capacitors 800e3 30e-3}
        {no corners to evaluate the loop at}
    capacitance-negative {wake::loop::evaluate $example $negative 800e3 30e-3}
        {transfer capacitance must be positive: -4.6e-15}
    capacitance-missing {wake::loop::evaluate $example $missing 800e3 30e-3}
        {no hold capacitance among the loop's capacitors}
    clock-text {wake::loop::evaluate $example $capacitors 800k 30e-3}
        {clock frequency is not a number: 800k}
    offset-text {wake::loop::settle_count 30mV 0.5 1000 0.1 0.1}
        {offset is not a number: 30mV}
    settle-option {wake::loop::settle_count 30e-3 0.5 1000 0.1 0.1 -limits 9}
        {settle count takes -tolerance, -target and -limit, not: -limits}
    settle-limit {wake::loop::settle_count 30e-3 0.5 1000 0.1 0.1 -limit 1e4}
        {settle count limit must be a count of periods: 1e4}
    tolerance-zero {wake::loop::settle_count 30e-3 0.5 1000 0.1 0.1 -tolerance 0}
        {settle tolerance must be positive: 0}
    share-over {wake::loop::corner_frequency 0.28 1.01 800e3}
        {hold share must not exceed 1: 1.01}
    share-zero {wake::loop::corner_frequency 0.28 0 800e3}
        {hold share must be positive: 0}
    fraction-two {wake::loop::corner_frequency 2 1 800e3}
        {transfer fraction 2.0 is 2 or more, where the sampled loop is unstable}
    fraction-nan {wake::loop::corner_frequency NaN 1 800e3}
        {transfer fraction is not a number: NaN}
    pole-no-hold {wake::loop::averaging_pole 1 800e3}
        {a hold share of 1 averages nothing and has no pole}
    input-text {wake::loop::normal {0 1e-3 x} 1000 0.28 1}
        {loop input is not a number: x}
    normal-option {wake::loop::normal {0 1e-3} 1000 0.28 1 -targets 0}
        {normal mode takes -target and -divide, not: -targets}
    normal-unstable {wake::loop::normal {0 1e-3} 1000 2 1}
        {transfer fraction 2.0 is 2 or more, where the sampled loop is unstable}
    figure-text {wake::loop::picks {tt {f_hp_hz 1k}}}
        {corner tt has f_hp_hz = 1k, which is no number}
    figure-missing {wake::loop::refusals {tt {f_hp_hz 1000}} 3e-6 25e3}
        {corner tt has no loop_gain}
    figures-none {wake::loop::refusals {} 3e-6 25e3}
        {no corners to pick the least f_hp_hz from}
    range-negative {wake::loop::refusals [figures] -3e-6 25e3}
        {offset tail current must be positive: -3e-6}
    range-text {wake::loop::refusals [figures] 3e-6 25k}
        {detector load is not a number: 25k}
    mim-negative {wake::loop::plate_side -5e-12}
        {MIM capacitance must be positive: -5e-12}
    mim-none {wake::loop::mim_area {}}
        {MIM area needs at least one capacitance}
} {
    test loop-garbled-$name "error on a garbled input: $name" -body $script \
        -returnCodes error -result $message
}

# the frame-rate loop with a hold is z^2 - (1 + p - k (1 - p)) z + p, p = (1 - alpha)^32
test loop-stable-hold {a hold widens the stable range of k past 2, and the period model decays just inside it} -body {
    set alpha [share_for_pole 15e3]
    set decay [expr {(1 - $alpha) ** 32}]
    set limit [expr {2 * (1 + $decay) / (1 - $decay)}]
    set errors [wake::loop::normal [lrepeat 6400 1e-3] 1000 [expr {0.97 * $limit}] $alpha]
    list [format %.4f $limit] [expr {[wake::loop::corner_frequency 2.0 $alpha $clock] > 0}] \
        [expr {abs([lindex $errors end]) < 1e-5}] \
        [catch {wake::loop::corner_frequency [expr {$limit * 1.001}] $alpha $clock}]
} -result {2.0944 1 1 1}

cleanupTests
