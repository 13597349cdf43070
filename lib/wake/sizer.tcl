namespace eval wake::sizer {
    variable corners {
        tt      {process tt temp 27 res typ}
        ss_cold {process ss temp -40 res wcs}
        ss_hot  {process ss temp 85 res wcs}
        ff_cold {process ff temp -40 res bcs}
        ff_hot  {process ff temp 85 res bcs}
    }
    variable device sg13_lv_nmos
    variable supply 1.2
    variable power 100e-9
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

    # choice
    variable leastResponsivity 2000
    variable goalNep 17.8e-12
    variable ceiling 100e-6
    variable binding 200e-6
    variable rest {5.5 11 11 0.9 0.4 5.5}
    variable stretchCurrent 50e-6
    variable stretchMargin 0.05
    variable greatestGate [expr {1.3e-12 / 3}]

    # The cell sized at 9a427ee, extracted, lost 2.0 % to 3.0 % more responsivity at 2.45 GHz
    # than at 24.5 MHz, where its gate capacitance alone accounts for 1.5 %. The 50 fF is the
    # wiring that extraction found on each rf net, and the loss is held to half of the
    # short_form row's 3 %.
    variable feedCapacitance 50e-15
    variable greatestLoss 1.5

    # what the baseband will need at det
    variable offsetTail 3e-6
    variable firstStage {length 0.5 finger 5 gmid 20 vds 0.4}

    variable stages
    array set stages {}
    variable sweep {0 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]

    # how each figure's worst is picked over the corners
    variable senses {
        responsivity_vpw least
        headroom_mv least
        nep_pw greatest
        idd_ua greatest
    }
    variable columns {
        corner responsivity_vpw nep_pw nep_10k_pw nep_200k_pw sensitivity_dbm idd_ua det_ua
        reference_ua mirror_error_pct vg_mv vc_mv dp_mv det_v headroom_mv
    }

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# resistors and body effect at one corner
proc wake::sizer::corner_deck {corner} {
    variable corners
    variable device
    variable biasWidth
    variable biasLengths
    variable loadWidth
    variable termination
    variable cascodeLength
    variable fingerWidths
    variable firstStage
    variable sweep
    set setting [dict get $corners $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set netlist [list \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $setting process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $setting res]" \
        ".temp [dict get $setting temp]" "vr r 0 1"]
    set control {op}
    set index 0
    foreach width [lsort -unique -real [list $biasWidth $loadWidth]] {
        foreach length $biasLengths {
            lappend netlist "vr$index r r$index 0" "xr$index r$index 0 0 rhigh w=${width}u l=${length}u"
            lappend control "echo \"rhigh_${index} = \$&i(vr$index)\""
            incr index
        }
    }
    lassign $termination width length
    lappend netlist "vt r t 0" "xt t 0 0 rppd w=${width}u l=${length}u"
    lappend control "echo \"rppd = \$&i(vt)\""

    # bulk pulled below the source: vth and gmb against source-bulk voltage
    lappend netlist "vd d 0 0.5" "vg g 0 0.3" "vb b 0 0"
    set probes {}
    foreach finger $fingerWidths {
        lappend probes [list $cascodeLength $finger]
    }
    lappend probes [list [dict get $firstStage length] [dict get $firstStage finger]]
    set probes [lsort -unique $probes]
    set tag 0
    foreach probe $probes {
        lassign $probe length finger
        lappend netlist "xm$tag d g 0 b $device w=${finger}u l=${length}u ng=1"
        incr tag
    }
    set step 0
    foreach vsb $sweep {
        lappend control "alter vb dc = [expr {-$vsb}]" "op"
        for {set k 0} {$k < $tag} {incr k} {
            set base @n.xm$k.n$device
            lappend control "echo \"vth_${k}_$step = \$&$base\[vth\]\"" \
                "echo \"eta_${k}_$step = \$&$base\[gmb\] \"" \
                "echo \"gm_${k}_$step = \$&$base\[gm\]\""
        }
        incr step
    }
    return [list [join $netlist \n] [join $control \n] $probes]
}

# corner name to its resistor fits, termination and body effect
proc wake::sizer::corner_data {folder} {
    variable corners
    variable biasWidth
    variable biasLengths
    variable loadWidth
    variable sweep
    set folders {}
    set probeSets {}
    foreach corner [dict keys $corners] {
        lassign [corner_deck $corner] netlist control probes
        set where [file join $folder corners $corner]
        wake::ngspice::prepare $where $netlist $control -title "sizer corner data, $corner"
        lappend folders $where
        dict set probeSets $corner $probes
    }
    set results [wake::ngspice::launch $folders]
    set data {}
    foreach corner [dict keys $corners] where $folders {
        lassign [dict get $results $where] code output
        set values [wake::ngspice::check $where $code $output]
        set record {}
        set index 0
        foreach width [lsort -unique -real [list $biasWidth $loadWidth]] {
            set points {}
            foreach length $biasLengths {
                set current [value $values rhigh_$index $where]
                lappend points $length [expr {1.0 / $current}]
                incr index
            }
            lassign $points l1 r1 l2 r2
            set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
            dict set record rhigh $width [list $slope [expr {$r1 - $slope * $l1}]]
        }
        dict set record rppd [expr {1.0 / [value $values rppd $where]}]
        set tag 0
        foreach probe [dict get $probeSets $corner] {
            set shifts {}
            set etas {}
            set step 0
            set first [value $values vth_${tag}_0 $where]
            foreach vsb $sweep {
                lappend shifts [expr {[value $values vth_${tag}_$step $where] - $first}]
                lappend etas [expr {[value $values eta_${tag}_$step $where] / [value $values gm_${tag}_$step $where]}]
                incr step
            }
            dict set record body $probe [list $sweep $shifts $etas]
            incr tag
        }
        dict set data $corner $record
    }
    return $data
}

proc wake::sizer::value {values name where} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name in $where"
    }
    return [dict get $values $name]
}

# linear in a rising grid, held at its ends
proc wake::sizer::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x2 [lindex $xs $i]
        if {$x <= $x2} {
            set x1 [lindex $xs $i-1]
            set y1 [lindex $ys $i-1]
            set y2 [lindex $ys $i]
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
        }
    }
    return [lindex $ys end]
}

proc wake::sizer::body_shift {record length finger vsb} {
    lassign [dict get $record body [list $length $finger]] sweep shifts
    return [interpolate $sweep $shifts $vsb]
}

proc wake::sizer::body_ratio {record length finger vsb} {
    lassign [dict get $record body [list $length $finger]] sweep shifts etas
    return [interpolate $sweep $etas $vsb]
}

proc wake::sizer::rhigh {record width length} {
    lassign [dict get $record rhigh $width] slope intercept
    return [expr {$slope * $length + $intercept}]
}

# current density of a diode-connected device against its gate voltage
proc wake::sizer::diode_curve {corner finger length} {
    variable corners
    variable device
    set setting [dict get $corners $corner]
    set gates {}
    set densities {}
    for {set k 0} {$k <= 300} {incr k} {
        set gate [expr {0.05 + 0.0025 * $k}]
        set point [wake::gmid::lookup $device [dict get $setting process] [dict get $setting temp] \
            -length $length -width $finger -fingers 1 -vds $gate -vgs $gate]
        lappend gates $gate
        lappend densities [expr {[dict get $point id] / $finger}]
    }
    return [list $gates $densities [lmap density $densities {expr {log($density)}}]]
}

# index of the last point of a rising grid at or below x, one short of the end
proc wake::sizer::below {grid x} {
    set lower 0
    set upper [expr {[llength $grid] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $grid $middle] <= $x} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

# gate voltage of a diode at a current density, geometric between curve points
proc wake::sizer::diode_gate {curve density} {
    lassign $curve gates densities
    if {$density < [lindex $densities 0] || $density > [lindex $densities end]} {
        error [format "current density %.3g A/um lies outside the diode curve, %.3g to %.3g A/um" \
            $density [lindex $densities 0] [lindex $densities end]]
    }
    set lower [below $densities $density]
    set upper [expr {$lower + 1}]
    set d1 [lindex $densities $lower]
    set d2 [lindex $densities $upper]
    if {$d2 <= $d1} {
        error [format "the diode curve does not rise at %.3g A/um" $d1]
    }
    set fraction [expr {log($density / $d1) / log($d2 / $d1)}]
    return [expr {[lindex $gates $lower] + $fraction * ([lindex $gates $upper] - [lindex $gates $lower])}]
}

proc wake::sizer::density_at {curve gate} {
    lassign $curve gates densities logs
    if {$gate <= [lindex $gates 0]} {
        return [lindex $densities 0]
    }
    if {$gate >= [lindex $gates end]} {
        return [lindex $densities end]
    }
    set lower [below $gates $gate]
    set upper [expr {$lower + 1}]
    set g1 [lindex $gates $lower]
    set l1 [lindex $logs $lower]
    set fraction [expr {($gate - $g1) / ([lindex $gates $upper] - $g1)}]
    return [expr {exp($l1 + $fraction * ([lindex $logs $upper] - $l1))}]
}

# the candidate's widths and counts
proc wake::sizer::geometry {point} {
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
proc wake::sizer::bias_point {point record curves resistance} {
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
proc wake::sizer::bias_excess {point record curves resistance gate} {
    variable supply
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth
    set current [expr {[density_at [dict get $curves pair] $gate] * $pairWidth}]
    if {$current / $diodeWidth > [lindex [dict get $curves cascode] 1 end]} {
        return 1.0
    }
    set branch [bias_point_at $point $record $curves $gate]
    return [expr {$current * $resistance - ($supply - [dict get $branch vc])}]
}

# bias resistor segments nearest a resistance at tt
proc wake::sizer::bias_resistor {record target} {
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
proc wake::sizer::operate {point corner record curves} {
    variable corners
    variable device
    variable supply
    variable power
    variable sourceResistance
    variable carrier
    variable low
    variable high
    variable bandwidth
    variable snr
    variable boltzmann
    variable charge
    variable pi
    variable loadWidth
    variable cascodeLength
    variable cascodeFingers
    variable biasWidth
    variable offsetTail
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
    set spectrum {{record} {
        set a [expr {([dict get $record noise_10k] - [dict get $record noise_100k]) / (1e-4 - 1e-5)}]
        return [list $a [expr {[dict get $record noise_100k] - $a * 1e-5}]]
    }}
    lassign [apply $spectrum $pair] pairFlicker pairWhite
    lassign [apply $spectrum $cascode] cascodeFlicker cascodeWhite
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
    if {![info exists stages($corner)]} {
        set stages($corner) [wake::gmid::lookup $device $process $temp -length [dict get $firstStage length] \
            -width [dict get $firstStage finger] -vds [dict get $firstStage vds] -gmid [dict get $firstStage gmid]]
    }
    set stage $stages($corner)
    set stageGate [expr {[dict get $stage vgs] + [body_shift $record [dict get $firstStage length] \
        [dict get $firstStage finger] $unit]}]
    set margins [dict create \
        pair_vds [list $drain $unit] \
        diode_vgs [list $vg $unit] \
        cascode_diode_vgs [list [expr {$vc - $vg}] $unit] \
        cascode_vds [list [expr {$lowest - $drain}] [expr {max($unit, [dict get $cascode vdsat])}]] \
        first_stage [list $lowest [expr {$stageGate + $unit}]]]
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
        headroom_mv [expr {$headroom * 1e3}] \
        margins $margins \
        gate_f $gateCap \
        carrier_loss_pct $carrierLoss \
        load_ohm $load \
        transfer_ohm $transfer \
        termination_ohm $termination]
}

# worst corner of one figure: least or greatest, the first corner on a tie
proc wake::sizer::worst_of {figures name} {
    variable senses
    if {![dict exists $senses $name]} {
        error "no worst is defined for $name"
    }
    set sense [dict get $senses $name]
    set found {}
    dict for {corner values} $figures {
        if {![dict exists $values $name]} {
            error "corner $corner has no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "corner $corner has $name = $value, which is no number"
        }
        if {$found eq "" || ($sense eq "least" && $value < [lindex $found 1])
                || ($sense eq "greatest" && $value > [lindex $found 1])} {
            set found [list $corner $value]
        }
    }
    if {$found eq ""} {
        error "no corners to pick the worst $name from"
    }
    return $found
}

proc wake::sizer::worst {figures} {
    variable senses
    set result {}
    foreach name [dict keys $senses] {
        dict set result $name [worst_of $figures $name]
    }
    return $result
}

# A value past its limit, to the decimals given or to as many more as it takes to print it
# past the limit. Rounded to the given decimals alone, 1999.6 V/W would read as 2000 V/W.
proc wake::sizer::past {value limit side decimals} {
    for {} {$decimals < 17} {incr decimals} {
        set text [format %.${decimals}f $value]
        if {($side eq "below" && $text < $limit) || ($side eq "above" && $text > $limit)} {
            return $text
        }
    }
    return [format %.17g $value]
}

# the reasons a candidate is refused, empty when it is kept
proc wake::sizer::refusals {figures} {
    variable leastResponsivity
    variable binding
    variable rest
    variable stretchCurrent
    variable stretchMargin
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
    set budget [expr {$binding - [tcl::mathop::+ {*}$rest] * 1e-6}]
    if {$spent > $budget} {
        lappend reasons [format "detector and replica %s uA at ff_hot, above %.1f uA" \
            [past [expr {$spent * 1e6}] [expr {$budget * 1e6}] above 1] [expr {$budget * 1e6}]]
    }
    lassign [worst_of $figures idd_ua] corner value
    set limit [expr {$stretchCurrent * (1 - $stretchMargin) * 1e6}]
    if {$value > $limit} {
        lappend reasons "current [past $value $limit above 1] uA at $corner"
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

# least current reaching the goal, else least worst NEP under the ceiling
proc wake::sizer::choose {candidates} {
    variable goalNep
    variable ceiling
    set reaching {}
    set under {}
    set over {}
    foreach candidate $candidates {
        if {[llength [dict get $candidate refusals]] > 0} continue
        set figures [dict get $candidate figures]
        set nep [lindex [worst_of $figures nep_pw] 1]
        set spent [expr {[dict get $figures ff_hot det_ua] * 2}]
        if {$nep <= $goalNep * 1e12} {
            lappend reaching [list $spent $nep $candidate]
        } elseif {$spent <= $ceiling * 1e6} {
            lappend under [list $nep $spent $candidate]
        } else {
            lappend over $spent
        }
    }
    if {[llength $reaching] > 0} {
        return [lindex [lsort -real -index 0 [lsort -real -index 1 $reaching]] 0 2]
    }
    if {[llength $under] > 0} {
        return [lindex [lsort -real -index 0 [lsort -real -index 1 $under]] 0 2]
    }
    if {[llength $over] > 0} {
        set least [tcl::mathfunc::min {*}$over]
        error [format "the candidates that hold every limit all miss %.1f pW/rtHz and lie over the ceiling of %.0f uA in detector and replica at ff_hot, the least at %s uA" \
            [expr {$goalNep * 1e12}] [expr {$ceiling * 1e6}] [past $least [expr {$ceiling * 1e6}] above 1]]
    }
    error "no candidate holds every limit"
}

# least worst-corner NEP for each step of detector and replica current at ff_hot, among the
# candidates that hold every limit but those on current
proc wake::sizer::front {candidates {step 10}} {
    set best {}
    foreach candidate $candidates {
        if {[dict get $candidate figures] eq ""} continue
        set figures [dict get $candidate figures]
        set others [lsearch -all -inline -not -regexp [dict get $candidate refusals] {^(current|detector and replica) }]
        if {[llength $others] > 0} continue
        set spent [expr {[dict get $figures ff_hot det_ua] * 2}]
        set bin [expr {int(ceil($spent / double($step))) * $step}]
        set nep [lindex [worst_of $figures nep_pw] 1]
        if {![dict exists $best $bin] || $nep < [lindex [dict get $best $bin] 0]} {
            dict set best $bin [list $nep $spent $candidate]
        }
    }
    set result {}
    set least {}
    foreach bin [lsort -integer [dict keys $best]] {
        lassign [dict get $best $bin] nep spent candidate
        if {$least ne "" && $nep >= $least} continue
        set least $nep
        lappend result [list $bin $spent $nep $candidate]
    }
    return $result
}

proc wake::sizer::candidates {finger length} {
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
proc wake::sizer::evaluate {point data curves} {
    variable corners
    variable supply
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
proc wake::sizer::bias_point_at {point record curves gate} {
    variable cascodeLength
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth
    set current [expr {[density_at [dict get $curves pair] $gate] * $pairWidth}]
    set stacked [diode_gate [dict get $curves cascode] [expr {$current / $diodeWidth}]]
    return [dict create vg $gate reference $current \
        vc [expr {$gate + $stacked + [body_shift $record $cascodeLength [dict get $point finger] $gate]}]]
}

proc wake::sizer::curves {finger length} {
    variable corners
    variable cascodeLength
    set result {}
    foreach corner [dict keys $corners] {
        dict set result $corner $finger $length [dict create pair [diode_curve $corner $finger $length] \
            cascode [diode_curve $corner $finger $cascodeLength]]
    }
    return $result
}

# one finger width and length, in a process of its own
proc wake::sizer::size_part {finger length data} {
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

proc wake::sizer::write_value {path value} {
    set out [open $path.part w]
    puts $out [list $value]
    close $out
    file rename -force $path.part $path
}

proc wake::sizer::read_value {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[llength $text] != 1} {
        error "$path holds [llength $text] values, not one"
    }
    return [lindex $text 0]
}

proc wake::sizer::size {folder {workers 0}} {
    variable fingerWidths
    variable lengths
    variable root
    set data [corner_data $folder]
    set corners [file join $folder corners.txt]
    write_value $corners $data
    set wake [file join $root bin wake]
    set jobs {}
    foreach finger $fingerWidths {
        foreach length $lengths {
            set part [file join $folder parts ${finger}_$length]
            file delete -force $part
            file mkdir $part
            lappend jobs $part [list [info nameofexecutable] $wake size-part $finger $length \
                [file normalize $corners] [file normalize [file join $part candidates.txt]]]
        }
    }
    set results [wake::ngspice::parallel $jobs $workers]
    set candidates {}
    foreach {part command} $jobs {
        lassign [dict get $results $part] code output
        if {$code != 0} {
            error "sizing part [file tail $part] failed: [string trim $output]"
        }
        lappend candidates {*}[read_value [file join $part candidates.txt]]
    }
    set chosen [choose $candidates]
    return [dict create data $data candidates $candidates chosen $chosen front [front $candidates]]
}

proc wake::sizer::format_value {value} {
    return [format %.5g $value]
}

proc wake::sizer::write_csv {path figures} {
    variable columns
    set out [open $path.part w]
    puts $out "# generated by bin/wake size (lib/wake/sizer.tcl) from the gm/ID tables and corner runs of the kit's resistors, predicted figures of the chosen detector"
    puts $out [join $columns ,]
    dict for {corner values} $figures {
        set row [list $corner]
        foreach name [lrange $columns 1 end] {
            lappend row [format_value [dict get $values $name]]
        }
        puts $out [join $row ,]
    }
    close $out
    file rename -force $path.part $path
}

# corner to figures, every corner of the specification present once
proc wake::sizer::read_csv {path} {
    variable columns
    variable corners
    if {![file readable $path]} {
        error "no sizing file $path"
    }
    # the default translation would turn CRLF into LF unseen
    set in [open $path]
    fconfigure $in -translation lf
    set text [read $in]
    close $in
    set crlf [string first \r\n $text]
    if {$crlf >= 0} {
        set line [expr {[regexp -all \n [string range $text 0 $crlf]] + 1}]
        error "$path has CRLF line ends, the first on line $line, and a sizing file takes LF only"
    }
    set lines [split [string trimright $text \n] \n]
    if {![string match "# generated by *" [lindex $lines 0]]} {
        error "$path does not begin with the line that names its generator"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path has the header \"[lindex $lines 1]\", not the sizing's columns"
    }
    set result {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, not [llength $columns]"
        }
        set corner [lindex $fields 0]
        if {![dict exists $corners $corner]} {
            error "$path line $number names no corner of the specification: $corner"
        }
        if {[dict exists $result $corner]} {
            error "$path line $number repeats corner $corner"
        }
        set values {}
        foreach name [lrange $columns 1 end] field [lrange $fields 1 end] {
            dict set values $name [wake::link::number $field "$path line $number $name"]
        }
        dict set result $corner $values
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $result $corner]} {
            error "$path has no row for corner $corner"
        }
    }
    return $result
}

proc wake::sizer::describe {point} {
    lassign [geometry $point] pairWidth
    return [format "%g um / %g um (%d fingers of %g um, m=2), %g uA at tt, loads 2 x %g um" \
        [expr {$pairWidth / 2}] [dict get $point length] [dict get $point fingers] [dict get $point finger] \
        [dict get $point current] [dict get $point load]]
}

proc wake::sizer::report {path result seconds} {
    variable corners
    variable goalNep
    variable ceiling
    variable leastResponsivity
    variable stretchCurrent
    variable stretchMargin
    set chosen [dict get $result chosen]
    set point [dict get $chosen point]
    set figures [dict get $chosen figures]
    set candidates [dict get $result candidates]
    lassign [geometry $point] pairWidth cascodeWidth diodeWidth

    set lines [list "# Detector sizing" ""]
    lappend lines "Generated by bin/wake size (lib/wake/sizer.tcl) in [format %.0f $seconds] s." ""
    lappend lines "## Chosen point" ""
    lappend lines "| part | size |" "|---|---|"
    lappend lines "| pair, replica and bias diode, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$pairWidth / 2}] [dict get $point length] [dict get $point fingers]] |"
    lappend lines "| cascodes, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$cascodeWidth / 2}] $wake::sizer::cascodeLength $wake::sizer::cascodeFingers] |"
    lappend lines "| cascode diode | [format "w=%gu l=%gu ng=%d m=4" [expr {$diodeWidth / 4}] $wake::sizer::cascodeLength $wake::sizer::diodeFingers] |"
    lappend lines "| loads, each side | [format "2 rhigh segments w=%gu l=%gu" $wake::sizer::loadWidth [dict get $point load]] |"
    lappend lines "| bias resistor | [format "%d rhigh segments w=%gu l=%gu" [dict get $point bias_count] $wake::sizer::biasWidth [dict get $point bias_length]] |"
    lappend lines "| design current | [format "%g uA per device at tt" [dict get $point current]] |" ""

    set worstNep [lindex [worst_of $figures nep_pw] 1]
    if {$worstNep <= $goalNep * 1e12} {
        lappend lines [format "The point is the least current that reaches %.1f pW/rtHz at every corner." [expr {$goalNep * 1e12}]]
    } else {
        lappend lines [format "No candidate reaches %.1f pW/rtHz at every corner within the limits below, so the point has the least worst-corner NEP with at most %.0f uA in detector and replica at ff_hot and a whole-cell current at most %.0f %% under the stretch limit of %.0f uA at every corner." \
            [expr {$goalNep * 1e12}] [expr {$ceiling * 1e6}] [expr {$stretchMargin * 100}] [expr {$stretchCurrent * 1e6}]]
    }
    lappend lines "" "## Predicted figures" ""
    set names {responsivity_vpw nep_pw nep_10k_pw nep_200k_pw sensitivity_dbm idd_ua det_ua reference_ua mirror_error_pct vg_mv vc_mv dp_mv det_v carrier_loss_pct}
    lappend lines "| corner | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"
    dict for {corner values} $figures {
        lappend lines "| $corner | [join [lmap name $names {format_value [dict get $values $name]}] { | }] |"
    }
    lappend lines "" "Worst corners: [join [lmap {name found} [worst $figures] {format "%s %s at %s" $name [format_value [lindex $found 1]] [lindex $found 0]}] {, }]." ""

    lappend lines "## Headroom" "" "Each entry is the voltage and, in parentheses, the least that it needs, in mV. The cascode and the first stage are given with the whole offset-loop tail on one load." ""
    set margins [dict keys [dict get $figures tt margins]]
    lappend lines "| corner | [join $margins { | }] |" "|[string repeat ---| [expr {[llength $margins] + 1}]]"
    dict for {corner values} $figures {
        set cells {}
        foreach name $margins {
            lassign [dict get $values margins $name] have need
            lappend cells [format "%.0f (%.0f)" [expr {$have * 1e3}] [expr {$need * 1e3}]]
        }
        lappend lines "| $corner | [join $cells { | }] |"
    }

    lappend lines "" "## NEP against current" "" \
        "The least worst-corner NEP for each 10 uA of detector and replica current at ff_hot, among the candidates that hold every limit but those on current." ""
    lappend lines "| up to (uA) | detector and replica at ff_hot (uA) | worst NEP (pW/rtHz) | candidate |" "|---|---|---|---|"
    foreach entry [dict get $result front] {
        lassign $entry bin spent nep candidate
        lappend lines [format "| %d | %.1f | %.2f | %s |" $bin $spent $nep [describe [dict get $candidate point]]]
    }

    set kept 0
    set reasons {}
    foreach candidate $candidates {
        set refused [dict get $candidate refusals]
        if {[llength $refused] == 0} {
            incr kept
            continue
        }
        foreach reason $refused {
            set kind [lindex [regexp -inline {^[a-z ]+[a-z]} $reason] 0]
            dict incr reasons $kind
        }
    }
    lappend lines "" "## Candidates" "" "[llength $candidates] candidates, $kept within every limit. Reasons for refusal, counted once for each candidate that has them:" ""
    lappend lines "| reason | candidates |" "|---|---|"
    foreach kind [lsort [dict keys $reasons]] {
        lappend lines "| $kind | [dict get $reasons $kind] |"
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}
