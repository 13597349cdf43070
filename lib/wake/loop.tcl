namespace eval wake::loop {
    namespace path ::wake::sizer

    variable divide 32
    variable countLimit 10000

    # limits of the offset loop
    variable lowestCorner 500.0
    variable highestCorner 2.1e3
    variable leastPoleRatio 5.0
    variable greatestSpread 2.0
    variable leastRange 60e-3

    # The kit's cmim_core gives CJSW = 40e-18 per micrometre of perimeter, because its
    # lengths are passed in micrometres, which is 40e-12 F/m.
    variable areaDensity 1.5e-3
    variable perimeterDensity 40e-12

    variable fields {gain ratio g_of clip}
    variable capacitorNames {int transfer settle sample hold}
}

# share of the chain output that the hold takes each period
proc wake::loop::hold_share {sample hold} {
    set sample [wake::link::positive $sample "sampling capacitance"]
    set hold [wake::link::positive $hold "hold capacitance"]
    return [expr {$sample / ($sample + $hold)}]
}

proc wake::loop::share {alpha} {
    set alpha [wake::link::positive $alpha "hold share"]
    if {$alpha > 1} {
        error "hold share must not exceed 1: $alpha"
    }
    return $alpha
}

proc wake::loop::averaging_pole {alpha clock} {
    variable ::wake::sizer::pi
    set alpha [share $alpha]
    set clock [wake::link::positive $clock "clock frequency"]
    if {$alpha >= 1} {
        error "a hold share of 1 averages nothing and has no pole"
    }
    return [expr {-log(1 - $alpha) * $clock / (2 * $pi)}]
}

# Every transfer sees the hold at the last period of its frame. The hold carries the
# correction of earlier frames, so the frame-rate loop is of second order, and it is unstable
# from k = 2 (1 + p) / (1 - p) with p the hold's decay over one frame.
proc wake::loop::stable {k alpha {divide 32}} {
    set k [wake::link::positive $k "transfer fraction"]
    set alpha [share $alpha]
    set decay [expr {(1 - $alpha) ** $divide}]
    set limit [expr {2 * (1 + $decay) / (1 - $decay)}]
    if {$k >= $limit} {
        error [format "transfer fraction %s is %.4g or more, where the sampled loop is unstable" $k $limit]
    }
    return $k
}

# complex products on {real imaginary}
proc wake::loop::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc wake::loop::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc wake::loop::turn {angle} {
    return [list [expr {cos($angle)}] [expr {sin($angle)}]]
}

# Steady-state amplitude of e for a unit sine at x, the largest over the periods of a frame,
# which is the peak of e over whole cycles. The correction is C z^m in frame m.
proc wake::loop::amplitude {frequency k alpha clock {divide 32}} {
    variable ::wake::sizer::pi
    set omega [expr {2 * $pi * $frequency / $clock}]
    set beta [expr {1 - $alpha}]
    set decay [expr {$beta ** $divide}]
    set z [turn [expr {$omega * $divide}]]

    # hold at the transfer, driven by x alone
    set lag [list [expr {1 - $beta * cos($omega)}] [expr {$beta * sin($omega)}]]
    set drive [over [turn [expr {$omega * ($divide - 1)}]] $lag]
    set drive [list [expr {-$k * $alpha * [lindex $drive 0]}] [expr {-$k * $alpha * [lindex $drive 1]}]]

    # frame-rate loop with the hold's memory of earlier corrections
    set memory [over [list [expr {$k * (1 - $decay)}] 0.0] \
        [list [expr {1 - $decay * cos($omega * $divide)}] [expr {$decay * sin($omega * $divide)}]]]
    set denominator [list [expr {[lindex $z 0] - 1 + [lindex $memory 0]}] [expr {[lindex $z 1] + [lindex $memory 1]}]]
    lassign [over $drive $denominator] real imaginary

    # largest over the periods of a frame
    set amplitude 0.0
    set step [turn [expr {-$omega}]]
    for {set i 0} {$i < $divide} {incr i} {
        set amplitude [expr {max($amplitude, hypot(1 + $real, $imaginary))}]
        lassign [times [list $real $imaginary] $step] real imaginary
    }
    return $amplitude
}

# -3 dB point of the high-pass from x to e, bisected on a log scale
proc wake::loop::corner_frequency {k alpha clock {divide 32}} {
    set alpha [share $alpha]
    set clock [wake::link::positive $clock "clock frequency"]
    divide_ratio $divide
    set k [stable $k $alpha $divide]
    set half [expr {sqrt(0.5)}]
    set high [expr {$clock / $divide / 2}]
    set low [expr {$high * 1e-6}]
    if {[amplitude $high $k $alpha $clock $divide] < $half} {
        error [format "the loop with k = %s and a hold share of %s is not 3 dB high-pass below %.4g Hz" \
            $k $alpha $high]
    }
    if {[amplitude $low $k $alpha $clock $divide] >= $half} {
        error [format "the loop with k = %s and a hold share of %s passes %.4g Hz" $k $alpha $low]
    }
    while {$high / $low > 1.0005} {
        set middle [expr {sqrt($low * $high)}]
        if {[amplitude $middle $k $alpha $clock $divide] < $half} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc wake::loop::divide_ratio {divide} {
    if {![string is integer -strict $divide] || $divide < 1} {
        error "transfer divide ratio must be a positive integer: $divide"
    }
    return $divide
}

proc wake::loop::clipped {value clip} {
    return [expr {max(-$clip, min($clip, $value))}]
}

# normal mode, one e at det for each x: the hold averages every period and every
# divide-th period moves the correction, from c = 0 and an empty hold
proc wake::loop::normal {inputs gain k alpha args} {
    set options [dict merge {-target 0 -divide 32} $args]
    if {[dict size $options] != 2} {
        error "normal mode takes -target and -divide, not: [dict keys $args]"
    }
    set gain [wake::link::positive $gain "chain gain"]
    set alpha [share $alpha]
    set target [wake::link::number [dict get $options -target] "idle target"]
    set divide [dict get $options -divide]
    divide_ratio $divide
    set k [stable $k $alpha $divide]

    set transfer [expr {$k / $gain}]
    set correction 0.0
    set hold 0.0
    set errors {}
    set n 0
    foreach input $inputs {
        set difference [expr {[wake::link::number $input "loop input"] + $correction}]
        lappend errors $difference
        set hold [expr {(1 - $alpha) * $hold + $alpha * $gain * $difference}]
        incr n
        if {$n % $divide == 0} {
            set correction [expr {$correction - $transfer * ($hold - $target)}]
        }
    }
    return $errors
}

# Settle mode from an offset at det: periods until e lies within the tolerance of the target,
# with the low-gain output clipped. The tolerance defaults to a tenth of the full-gain linear
# range at det.
proc wake::loop::settle_count {offset kSettle gain ratio clip args} {
    variable countLimit
    set offset [wake::link::number $offset "offset"]
    set kSettle [wake::link::positive $kSettle "settle transfer fraction"]
    if {$kSettle >= 2} {
        error "settle transfer fraction $kSettle is 2 or more, where the settle loop is unstable"
    }
    set gain [wake::link::positive $gain "chain gain"]
    set ratio [wake::link::positive $ratio "settle gain ratio"]
    set clip [wake::link::positive $clip "clip level"]
    set options [dict merge [dict create -tolerance [expr {$clip / $gain / 10}] -target 0 -limit $countLimit] $args]
    if {[dict size $options] != 3} {
        error "settle count takes -tolerance, -target and -limit, not: [dict keys $args]"
    }
    set tolerance [wake::link::positive [dict get $options -tolerance] "settle tolerance"]
    set target [wake::link::number [dict get $options -target] "settle target"]
    set limit [dict get $options -limit]
    if {![string is integer -strict $limit] || $limit < 0} {
        error "settle count limit must be a count of periods: $limit"
    }

    set low [expr {$ratio * $gain}]
    set goal [expr {$target / $low}]
    set transfer [expr {$kSettle / $low}]
    set correction 0.0
    for {set count 0} {$count <= $limit} {incr count} {
        set difference [expr {$offset + $correction}]
        if {abs($difference - $goal) <= $tolerance} {
            return $count
        }
        set output [clipped [expr {$low * $difference}] $clip]
        set correction [expr {$correction - $transfer * ($output - $target)}]
    }
    error [format "an offset of %s V does not settle within %s of the target in %d periods" \
        $offset $tolerance $limit]
}

proc wake::loop::capacitor {capacitors name} {
    if {![dict exists $capacitors $name]} {
        error "no $name capacitance among the loop's capacitors"
    }
    return [wake::link::positive [dict get $capacitors $name] "$name capacitance"]
}

proc wake::loop::field {corner values name} {
    if {![dict exists $values $name]} {
        error "corner $corner has no $name"
    }
    return [wake::link::positive [dict get $values $name] "$name at $corner"]
}

# corner to loop figures, from gain, settle ratio, G_OF and clip level at each corner
proc wake::loop::evaluate {corners capacitors clock offset args} {
    variable fields
    variable capacitorNames
    variable divide
    if {[dict size $corners] == 0} {
        error "no corners to evaluate the loop at"
    }
    set clock [wake::link::positive $clock "clock frequency"]
    set offset [wake::link::number $offset "offset"]
    foreach name $capacitorNames {
        set $name [capacitor $capacitors $name]
    }
    set alpha [hold_share $sample $hold]
    set average [averaging_pole $alpha $clock]

    set result {}
    dict for {corner values} $corners {
        foreach name $fields {
            set $name [field $corner $values $name]
        }
        set loopGain [expr {$gain * $g_of}]
        set k [expr {$loopGain * $transfer / $int}]
        set kSettle [expr {$ratio * $loopGain * $settle / $int}]
        set highPass [corner_frequency $k $alpha $clock $divide]
        dict set result $corner [dict create loop_gain $loopGain k $k k_settle $kSettle f_hp_hz $highPass \
            f_avg_hz $average pole_ratio [expr {$average / $highPass}] \
            settle_periods [settle_count $offset $kSettle $gain $ratio $clip {*}$args]]
    }
    return $result
}

proc wake::loop::picks {figures} {
    set result {}
    foreach {key name sense} {
        f_hp_least f_hp_hz least
        f_hp_greatest f_hp_hz greatest
        loop_gain_least loop_gain least
        loop_gain_greatest loop_gain greatest
        k_greatest k greatest
        k_settle_greatest k_settle greatest
        pole_ratio_least pole_ratio least
        settle_greatest settle_periods greatest
    } {
        dict set result $key [pick $figures $name $sense]
    }
    return $result
}

# A_OF range at ss_cold, tail current times detector load
proc wake::loop::offset_range {tail load} {
    set tail [wake::link::positive $tail "offset tail current"]
    set load [wake::link::positive $load "detector load"]
    return [expr {$tail * $load}]
}

# the reasons a loop design is refused, empty when it is kept
proc wake::loop::refusals {figures tail load} {
    variable lowestCorner
    variable highestCorner
    variable leastPoleRatio
    variable greatestSpread
    variable leastRange
    set picked [picks $figures]
    set reasons {}

    # loop corner window
    lassign [dict get $picked f_hp_least] corner value
    if {$value < $lowestCorner} {
        lappend reasons [format "f_HP %s kHz at %s, below %.1f kHz" \
            [past [expr {$value / 1e3}] [expr {$lowestCorner / 1e3}] below 3] $corner [expr {$lowestCorner / 1e3}]]
    }
    lassign [dict get $picked f_hp_greatest] corner value
    if {$value > $highestCorner} {
        lappend reasons [format "f_HP %s kHz at %s, above %.1f kHz" \
            [past [expr {$value / 1e3}] [expr {$highestCorner / 1e3}] above 3] $corner [expr {$highestCorner / 1e3}]]
    }

    # transfer fractions where the loop gain is greatest
    set corner [lindex [dict get $picked loop_gain_greatest] 0]
    foreach {name label} {k k k_settle k_s} {
        set value [dict get $figures $corner $name]
        if {$value >= 1} {
            lappend reasons "$label [format %.4g $value] at $corner, of the greatest A*G_OF, 1 or more"
        }
    }

    # averaging pole against the loop corner
    lassign [dict get $picked pole_ratio_least] corner value
    if {$value < $leastPoleRatio} {
        lappend reasons [format "f_avg/f_HP %s at %s, below %g" \
            [past $value $leastPoleRatio below 2] $corner $leastPoleRatio]
    }

    # loop gain spread
    lassign [dict get $picked loop_gain_least] leastCorner least
    lassign [dict get $picked loop_gain_greatest] greatestCorner greatest
    set spread [expr {double($greatest) / $least}]
    if {$spread > $greatestSpread} {
        lappend reasons [format "A*G_OF spread %s (%s over %s), above %g" \
            [past $spread $greatestSpread above 2] $greatestCorner $leastCorner $greatestSpread]
    }

    # A_OF range
    set range [offset_range $tail $load]
    if {$range < $leastRange} {
        lappend reasons [format "A_OF range %s mV at ss_cold, below %g mV" \
            [past [expr {$range * 1e3}] [expr {$leastRange * 1e3}] below 1] [expr {$leastRange * 1e3}]]
    }
    return $reasons
}

# side of a square cmim plate, from C = a s^2 + 4 p s
proc wake::loop::plate_side {capacitance} {
    variable areaDensity
    variable perimeterDensity
    set capacitance [wake::link::positive $capacitance "MIM capacitance"]
    set b [expr {4 * $perimeterDensity}]
    return [expr {(sqrt($b * $b + 4 * $areaDensity * $capacitance) - $b) / (2 * $areaDensity)}]
}

proc wake::loop::mim_area {capacitances} {
    if {[llength $capacitances] == 0} {
        error "MIM area needs at least one capacitance"
    }
    set area 0.0
    foreach capacitance $capacitances {
        set area [expr {$area + [plate_side $capacitance] ** 2}]
    }
    return $area
}
