namespace eval wake::detector {
    namespace path ::wake::sizer

    variable sourceResistance 50.0
    variable carrier 2.45e9
    variable low 10e3
    variable high 200e3
    variable bandwidth 200e3
    variable snr 11

    # candidate grid
    variable fingerWidths {5 10}
    variable lengths {0.5 0.7 1 1.4 2 2.8}
    variable fingerCounts {2 3 4 5 6 8 10}
    variable currents {3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8 9 10 11 12 13 14}
    variable loadLengths {4 6 8 10 12 14 16 18 20 22 24}

    # fixed parts, in the proportions that the layout's array needs
    variable loadWidth 1
    variable cascodeLength 2
    variable cascodeFingers 4
    variable diodeFingers 1
    variable biasWidth 0.5
    variable biasCounts {2 3 4 5 6}
    variable biasLengths {5 20}
    variable termination {4 0.5}
    variable decap {10 10 10}

    # limits of the detector alone
    variable leastResponsivity 2000
    variable greatestGate [expr {1.3e-12 / 3}]

    # The cell sized at 9a427ee, extracted, lost 2.0 % to 3.0 % more responsivity at 2.45 GHz
    # than at 24.5 MHz, where its gate capacitance alone accounts for 1.5 %. The 50 fF is the
    # wiring that extraction found on each rf net, and the loss is held to half of the
    # short_form row's 3 %.
    variable feedCapacitance 50e-15
    variable greatestLoss 1.5
}


# the candidate's widths and counts
proc wake::detector::geometry {point} {
    variable cascodeFingers
    variable diodeFingers
    dict with point {
        set pairWidth [expr {2.0 * $finger * $fingers}]
        set cascodeWidth [expr {2.0 * $finger * $cascodeFingers}]
        set diodeWidth [expr {4.0 * $finger * $diodeFingers}]
    }
    return [list $pairWidth $cascodeWidth $diodeWidth]
}

# bias branch: resistor into the cascode diode stacked on the bias diode
proc wake::detector::bias_point {point record curves resistance} {
    lassign [dict get $curves pair] gates
    set lower [lindex $gates 0]
    set upper [lindex $gates end]
    for {set k 0} {$k < 32} {incr k} {
        set middle [expr {($lower + $upper) / 2}]
        if {[bias_excess $point $record $curves $resistance $middle] > 0} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    set gate [expr {($lower + $upper) / 2}]
    set miss [bias_excess $point $record $curves $resistance $gate]
    if {abs($miss) > 1e-4} {
        error "bias branch does not settle: [format %.3g $miss] V left at vg [format %.4f $gate] V"
    }
    return [bias_point_at $point $record $curves $gate]
}

# drop across the bias resistor less the drop left for it, rising with vg
proc wake::detector::bias_excess {point record curves resistance gate} {
    variable ::wake::sizer::supply
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth
    set current [expr {[density_at [dict get $curves pair] $gate] * $pairWidth}]
    if {$current / $diodeWidth > [lindex [dict get $curves cascode] 1 end]} {
        return 1.0
    }
    set branch [bias_point_at $point $record $curves $gate]
    return [expr {$current * $resistance - ($supply - [dict get $branch vc])}]
}

# bias resistor segments nearest a resistance at tt
proc wake::detector::bias_resistor {record target} {
    variable biasWidth
    variable biasCounts
    variable biasLengths
    lassign $biasLengths shortest longest
    set best {}
    foreach count $biasCounts {
        lassign [dict get $record rhigh $biasWidth] slope intercept
        set length [expr {round(($target / $count - $intercept) / $slope * 10) / 10.0}]
        if {$length < $shortest || $length > $longest} continue
        set error [expr {abs($count * [rhigh $record $biasWidth $length] / $target - 1)}]
        if {$best eq "" || $error < [lindex $best 2] - 1e-3} {
            set best [list $count $length $error]
        }
    }
    if {$best eq ""} {
        error [format "no chain of %s rhigh segments %s um wide and %s um to %s um long makes %.0f ohm" \
            [join $biasCounts /] $biasWidth $shortest $longest $target]
    }
    return [lrange $best 0 1]
}

# every figure of a candidate at one corner
proc wake::detector::operate {point corner record curves} {
    variable ::wake::sizer::corners
    variable ::wake::sizer::device
    variable ::wake::sizer::supply
    variable ::wake::sizer::power
    variable sourceResistance
    variable carrier
    variable low
    variable high
    variable bandwidth
    variable snr
    variable ::wake::sizer::boltzmann
    variable ::wake::sizer::charge
    variable ::wake::sizer::pi
    variable loadWidth
    variable cascodeLength
    variable cascodeFingers
    variable biasWidth
    variable ::wake::sizer::offsetTail
    variable firstStage
    variable feedCapacitance
    variable stages
    set setting [dict get $corners $corner]
    set process [dict get $setting process]
    set temp [dict get $setting temp]
    set kelvin [expr {$temp + 273.15}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth
    set finger [dict get $point finger]
    set length [dict get $point length]

    set load [expr {2 * [rhigh $record $loadWidth [dict get $point load]]}]
    set bias [expr {[dict get $point bias_count] * [rhigh $record $biasWidth [dict get $point bias_length]]}]
    set branch [bias_point $point $record $curves $bias]
    set vg [dict get $branch vg]
    set vc [dict get $branch vc]
    set reference [dict get $branch reference]

    # pair drain under its cascode, by Newton steps on the cascode's own table
    set drain $vg
    set current $reference
    set cascodeCurve [dict get $curves cascode]
    for {set k 0} {$k < 3} {incr k} {
        set det [expr {$supply - 2 * $current * $load}]
        set density [expr {2 * $current / $cascodeWidth}]
        set start [diode_gate $cascodeCurve $density]
        set cascode [wake::gmid::lookup $device $process $temp -length $cascodeLength -width $cascodeWidth \
            -fingers [expr {2 * $cascodeFingers}] -vds [expr {$det - $drain}] -vgs $start]
        set gate [expr {$start - ([dict get $cascode id] - 2 * $current) / [dict get $cascode gm] \
            + [body_shift $record $cascodeLength $finger $drain]}]
        set drain [expr {$vc - $gate}]
        set pair [wake::gmid::lookup $device $process $temp -length $length -width $pairWidth \
            -fingers [expr {2 * [dict get $point fingers]}] -vds $drain -vgs $vg]
        set current [dict get $pair id]
    }
    set det [expr {$supply - 2 * $current * $load}]

    # gate amplitude: source and termination against the gate and its wiring
    set termination [dict get $record rppd]
    set gateCap [dict get $pair cgg]
    set x [expr {2 * $pi * $carrier * $termination * ($gateCap + $feedCapacitance)}]
    set carrierLoss [expr {100 * ($sourceResistance * $x / ($sourceResistance + $termination)) ** 2}]
    set amplitude [expr {sqrt(4 * $sourceResistance * $power)}]
    set share [expr {$termination / hypot($sourceResistance + $termination, $sourceResistance * $x)}]
    set rms [expr {$amplitude * $share / sqrt(2)}]

    # the pair's current reaches det through the cascode's source
    set eta [body_ratio $record $cascodeLength $finger $drain]
    set entry [expr {([dict get $cascode gm] * (1 + $eta) + [dict get $cascode gds]) \
        / (1 + [dict get $cascode gds] * $load)}]
    set shunt [expr {2 * [dict get $pair gds]}]
    set transfer [expr {$load * $entry / ($entry + $shunt)}]
    set gm2 [dict get $pair gm2]
    set responsivity [wake::link::responsivity $transfer [list [list $gm2 $rms] [list $gm2 $rms]] $power]

    # output noise of det - ref: four pair devices, two cascodes, two loads
    lassign [flicker_fit [dict get $pair noise_10k] [dict get $pair noise_100k]] pairFlicker pairWhite
    lassign [flicker_fit [dict get $cascode noise_10k] [dict get $cascode noise_100k]] cascodeFlicker cascodeWhite
    set leak [expr {($shunt / ($entry + $shunt)) ** 2}]
    set flicker [expr {$transfer ** 2 * (4 * $pairFlicker + 2 * $leak * $cascodeFlicker)}]
    set white [expr {$transfer ** 2 * (4 * $pairWhite + 2 * $leak * $cascodeWhite) \
        + 2 * 4 * $boltzmann * $kelvin * $load}]
    set mean [expr {$flicker * log($high / $low) / ($high - $low) + $white}]
    set nep [expr {sqrt($mean) / $responsivity}]

    # headroom, with the whole offset-loop tail on one load
    set tail [expr {$offsetTail * $reference / [dict get $curves reference]}]
    set lowest [expr {$det - $tail * $load}]
    set unit [expr {4 * $thermal}]
    set margins [dict create \
        pair_vds [list $drain $unit] \
        diode_vgs [list $vg $unit] \
        cascode_diode_vgs [list [expr {$vc - $vg}] $unit] \
        cascode_vds [list [expr {$lowest - $drain}] [expr {max($unit, [dict get $cascode vdsat])}]]]
    set headroom {}
    dict for {name limits} $margins {
        lassign $limits have need
        set margin [expr {$have - $need}]
        if {$headroom eq "" || $margin < $headroom} {
            set headroom $margin
        }
    }

    return [dict create \
        responsivity_vpw $responsivity \
        nep_pw [expr {$nep * 1e12}] \
        nep_10k_pw [expr {sqrt($flicker / $low + $white) / $responsivity * 1e12}] \
        nep_200k_pw [expr {sqrt($flicker / $high + $white) / $responsivity * 1e12}] \
        sensitivity_dbm [wake::link::sensitivity $nep $bandwidth $snr] \
        idd_ua [expr {(4 * $current + $reference) * 1e6}] \
        det_ua [expr {2 * $current * 1e6}] \
        reference_ua [expr {$reference * 1e6}] \
        mirror_error_pct [expr {100 * ($current / $reference - 1)}] \
        vg_mv [expr {$vg * 1e3}] \
        vc_mv [expr {$vc * 1e3}] \
        dp_mv [expr {$drain * 1e3}] \
        det_v $det \
        lowest_v $lowest \
        flicker_v2 $flicker \
        white_v2 $white \
        headroom_mv [expr {$headroom * 1e3}] \
        margins $margins \
        gate_f $gateCap \
        carrier_loss_pct $carrierLoss \
        load_ohm $load \
        transfer_ohm $transfer \
        termination_ohm $termination]
}

# the reasons a candidate is refused, empty when it is kept
proc wake::detector::refusals {figures} {
    variable leastResponsivity
    variable ::wake::sizer::binding
    variable ::wake::sizer::rest
    variable greatestGate
    variable greatestLoss
    set reasons {}
    lassign [worst_of $figures responsivity_vpw] corner value
    if {$value < $leastResponsivity} {
        lappend reasons "responsivity [past $value $leastResponsivity below 0] V/W at $corner"
    }
    lassign [worst_of $figures headroom_mv] corner value
    if {$value < 0} {
        lappend reasons "headroom [past $value 0 below 1] mV at $corner"
    }
    set spent [expr {[dict get $figures ff_hot det_ua] * 2e-6}]
    set budget [expr {$binding - [tcl::mathop::+ {*}[dict values $rest]] * 1e-6}]
    if {$spent > $budget} {
        lappend reasons [format "detector and replica %s uA at ff_hot, above %.1f uA" \
            [past [expr {$spent * 1e6}] [expr {$budget * 1e6}] above 1] [expr {$budget * 1e6}]]
    }
    dict for {corner values} $figures {
        set value [dict get $values carrier_loss_pct]
        if {$value > $greatestLoss} {
            lappend reasons "carrier loss [past $value $greatestLoss above 2] % at $corner"
            break
        }
    }
    dict for {corner values} $figures {
        if {[dict get $values gate_f] > $greatestGate} {
            set value [expr {[dict get $values gate_f] * 1e12}]
            lappend reasons "gate capacitance [past $value [expr {$greatestGate * 1e12}] above 2] pF at $corner"
            break
        }
    }
    return $reasons
}

proc wake::detector::candidates {finger length} {
    variable fingerCounts
    variable currents
    variable loadLengths
    set result {}
    foreach fingers $fingerCounts {
        foreach current $currents {
            foreach load $loadLengths {
                lappend result [dict create finger $finger length $length fingers $fingers \
                    current $current load $load]
            }
        }
    }
    return $result
}

# figures at every corner, or the reason that the candidate could not be evaluated
proc wake::detector::evaluate {point data curves} {
    variable ::wake::sizer::corners
    variable ::wake::sizer::supply
    variable biasWidth
    set record [dict get $data tt]
    lassign [geometry $point] pairWidth
    set target [expr {[dict get $point current] * 1e-6}]
    set shapes [dict get $curves tt [dict get $point finger] [dict get $point length]]
    set gate [diode_gate [dict get $shapes pair] [expr {$target / $pairWidth}]]
    set branch [bias_point_at $point $record $shapes $gate]
    set resistance [expr {($supply - [dict get $branch vc]) / $target}]
    if {$resistance <= 0} {
        error "the bias diodes need more than the supply at [format %.1f [expr {$target * 1e6}]] uA"
    }
    lassign [bias_resistor $record $resistance] count length
    dict set point bias_count $count
    dict set point bias_length $length
    set figures {}
    set reference {}
    foreach corner [dict keys $corners] {
        set shapes [dict get $curves $corner [dict get $point finger] [dict get $point length]]
        if {$corner eq "tt"} {
            set branch [bias_point $point [dict get $data tt] $shapes \
                [expr {$count * [rhigh [dict get $data tt] $biasWidth $length]}]]
            set reference [dict get $branch reference]
        }
        dict set shapes reference $reference
        dict set figures $corner [operate $point $corner [dict get $data $corner] $shapes]
    }
    return [list $point $figures]
}

# vc of the bias branch at a given vg
proc wake::detector::bias_point_at {point record curves gate} {
    variable cascodeLength
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth
    set current [expr {[density_at [dict get $curves pair] $gate] * $pairWidth}]
    set stacked [diode_gate [dict get $curves cascode] [expr {$current / $diodeWidth}]]
    return [dict create vg $gate reference $current \
        vc [expr {$gate + $stacked + [body_shift $record $cascodeLength [dict get $point finger] $gate]}]]
}

proc wake::detector::curves {finger length} {
    variable ::wake::sizer::corners
    variable cascodeLength
    set result {}
    foreach corner [dict keys $corners] {
        dict set result $corner $finger $length [dict create pair [diode_curve $corner $finger $length] \
            cascode [diode_curve $corner $finger $cascodeLength]]
    }
    return $result
}

# one finger width and length, in a process of its own
proc wake::detector::size_part {finger length data} {
    set shapes [curves $finger $length]
    set result {}
    foreach point [candidates $finger $length] {
        if {[catch {evaluate $point $data $shapes} outcome]} {
            lappend result [dict create point $point figures {} refusals [list "no operating point ($outcome)"]]
            continue
        }
        lassign $outcome point figures
        lappend result [dict create point $point figures $figures refusals [refusals $figures]]
    }
    return $result
}

proc wake::detector::describe {point} {
    lassign [geometry $point] pairWidth
    return [format "%g um / %g um (%d fingers of %g um, m=2), %g uA at tt, loads 2 x %g um" \
        [expr {$pairWidth / 2}] [dict get $point length] [dict get $point fingers] [dict get $point finger] \
        [dict get $point current] [dict get $point load]]
}
