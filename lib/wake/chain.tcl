namespace eval wake::chain {
    namespace path ::wake::sizer

    # candidate grid: A1, then A2 to A4, which share one design
    variable finger 5
    variable firstLengths {0.5 1 2}
    variable firstFingers {2 4 6 8}
    variable firstTails {4 6 8 10 12 16 20}
    variable firstDrops {0.3 0.4}
    variable stageLengths {0.5 1 2}
    variable stageFingers {1 2}
    variable stageTails {2 3 4 6}
    variable stageDrops {0.3 0.4 0.5}

    # fixed parts
    variable firstSegments 2
    variable stageSegments 3
    variable shuntSegments 1
    variable segmentWidth 0.5
    variable shortest 3
    variable longest 80
    variable switchSize {4 0.13}
    variable inverterSize {1 2 0.13}
    variable capacitorSize {5 8}
    variable capacitorCounts {1 2 3 4 5 6 7 8 10 12 14 16}

    # On A4's output of the sized schematic at ff_hot, ngspice found 76 fF beside the band-limit
    # capacitors: the pair's drains, the transmission gate and the resistor bodies. The outputs of
    # A2 and A3 hold the same, det and A1's outputs no gate and fewer segments.
    variable wiring 75e-15
    variable firstWiring 20e-15

    # det also holds the detector cascode's drain and the wide straps: 55 fF brings det's time
    # constant to the 7.6 ns of the -3 dB point of its impedance on the sized schematic at tt
    variable detWiring 55e-15

    # gate-drain overlap per um of width, from an ac probe of a 40 um / 2 um device at tt (17 fF)
    variable overlap 0.43e-15

    # The rx bench's 200 ns carrier burst must settle on det. A1's gates set its time constant,
    # and their overlap couples det to A1's outputs, whose own time constant leaves a slow tail
    # (about 90 ns, and 0.1 % after 150 ns, with about 25 ns on A1's outputs at ss_cold).
    variable greatestTau 15
    variable greatestFirstTau 25
    variable drains {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.9}
    variable drainGrid {0.1 0.15 0.2 0.3 0.4 0.6}
    variable sourceGrid {0 0.2 0.4 0.6}
    variable gates [apply {{} {
        set result {}
        for {set k 0} {$k <= 140} {incr k} {
            lappend result [expr {0.005 * $k}]
        }
        return $result
    }}]

    # limits and targets
    variable band 300e3
    variable leastBand 200e3
    variable leastGain 60
    variable noiseShare 0.2
    variable noiseLow 1e3
    variable kept 4
}

# Pair devices of each length at one corner, swept in ngspice with the source raised above the
# bulk, because the tables hold vsb = 0 and a pair's source sits 0.3 V to 0.6 V up, where g_ds
# was 20 % higher at the same current. Capacitance, noise and v_dsat come from the tables.
proc wake::chain::shapes {corner folder} {
    variable finger
    variable firstLengths
    variable stageLengths
    variable gates
    variable drainGrid
    variable sourceGrid
    variable capacitorSize
    variable ::wake::sizer::corners
    variable ::wake::sizer::device
    set setting [dict get $corners $corner]
    set process [dict get $setting process]
    set temp [dict get $setting temp]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set netlist [list ".lib [file join $models cornerMOSlv.lib] mos_$process" ".temp $temp" "vg g 0 0.3"]
    set geometries [geometries]
    set index 0
    set saves {}
    set keys {}
    foreach source $sourceGrid {
        lappend netlist "vs$index s$index 0 $source"
        foreach geometry $geometries {
            lassign $geometry length width
            foreach drain $drainGrid {
                set name "m${index}_[llength $keys]"
                lappend netlist "e$name g$name s$index g 0 1" "vd$name d$name s$index $drain" \
                    "x$name d$name g$name s$index 0 $device w=${width}u l=${length}u ng=1"
                foreach quantity {ids gm gds} {
                    lappend saves "@n.x$name.n$device\[$quantity\]"
                }
                lappend keys [list $length $width $drain $source]
            }
        }
        incr index
    }
    set first [lindex $gates 0]
    set step [expr {[lindex $gates 1] - $first}]
    set control [list "save [join $saves]" "dc vg $first [lindex $gates end] $step" \
        "wrdata [file join [file normalize $folder] sweep.dat] [join $saves]"]
    wake::ngspice::run $folder [join $netlist \n] [join $control \n] -title "chain pair curves, $corner"

    set in [open [file join $folder sweep.dat]]
    set rows {}
    foreach line [split [read $in] \n] {
        if {[string trim $line] eq ""} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $in
    if {[llength $rows] != [llength $gates]} {
        error "chain pair sweep at $corner gave [llength $rows] points, not [llength $gates]"
    }
    set result {}
    foreach key $keys column [lsearch -all [lrepeat [llength $keys] x] x] {
        set base [expr {6 * $column}]
        set curve {}
        set width [lindex $key 1]
        foreach row $rows gate $gates {
            if {[llength $row] != 6 * [llength $keys]} {
                error "chain pair sweep at $corner has a row of [llength $row] fields"
            }
            set id [lindex $row $base+1]
            set gm [lindex $row $base+3]
            set gds [lindex $row $base+5]
            if {$id <= 0} continue
            lappend curve [list $gate [expr {$id / $width}] [expr {$gm / $id}] [expr {$gds / $id}]]
        }
        dict set result pair {*}$key $curve
    }

    # the table's figures at vsb = 0, against density
    foreach geometry $geometries {
        lassign $geometry length width
        foreach drain $drainGrid {
            set curve {}
            foreach gate $gates {
                set point [wake::gmid::lookup $device $process $temp -length $length -width $width \
                    -fingers 1 -vds $drain -vgs $gate]
                lappend curve [list $gate [expr {[dict get $point id] / $width}] \
                    [expr {[dict get $point cgg] / $width}] [expr {[dict get $point noise_10k] / $width}] \
                    [expr {[dict get $point noise_100k] / $width}] [dict get $point vdsat]]
            }
            dict set result table $length $width $drain $curve
        }
    }
    lassign $capacitorSize width length
    set rows {}
    foreach gate {0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1} {
        set point [wake::gmid::lookup $device $process $temp -length $length -width $width -fingers 1 \
            -vds 0.05 -vgs $gate]
        lappend rows [list $gate [dict get $point cgg]]
    }
    dict set result capacitor $rows
    return $result
}

# A1 shares the detector array's finger width, A2 to A4 have their own
proc wake::chain::geometries {} {
    variable finger
    variable firstLengths
    variable stageLengths
    set result {}
    foreach length $firstLengths {
        foreach width $wake::detector::fingerWidths {
            lappend result [list $length $width]
        }
    }
    foreach length $stageLengths {
        lappend result [list $length $finger]
    }
    return [lsort -unique $result]
}

# linear position of a value in a rising grid, held at its ends
proc wake::chain::place {grid value} {
    set value [expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}]
    set lower [below $grid $value]
    set upper [expr {$lower + 1}]
    return [list $lower $upper [expr {($value - [lindex $grid $lower]) / ([lindex $grid $upper] - [lindex $grid $lower])}]]
}

# A pair device per width at a density, drain-source and source-bulk voltage: gate-source
# voltage, gm/ID, gds/ID, then the table's capacitance, noise at 10 kHz and 100 kHz, v_dsat
proc wake::chain::pair_at {shapes length width density drain source} {
    variable drainGrid
    variable sourceGrid
    lassign [place $drainGrid $drain] d1 d2 df
    lassign [place $sourceGrid $source] s1 s2 sf
    set corners {}
    foreach d [list $d1 $d2] {
        set bySource {}
        foreach s [list $s1 $s2] {
            lappend bySource [pair_row [dict get $shapes pair $length $width [lindex $drainGrid $d] [lindex $sourceGrid $s]] $density]
        }
        lappend corners [lmap a [lindex $bySource 0] b [lindex $bySource 1] {expr {$a + $sf * ($b - $a)}}]
    }
    set swept [lmap a [lindex $corners 0] b [lindex $corners 1] {expr {$a + $df * ($b - $a)}}]
    set low [pair_row [dict get $shapes table $length $width [lindex $drainGrid $d1]] $density]
    set high [pair_row [dict get $shapes table $length $width [lindex $drainGrid $d2]] $density]
    set table [lmap a $low b $high {expr {$a + $df * ($b - $a)}}]
    return [concat [lindex $swept 0] [lrange $swept 2 3] [lrange $table 2 end]]
}

# one curve: the row at a density, geometric in density between gate steps
proc wake::chain::pair_row {rows density} {
    set count [llength $rows]
    if {$density < [lindex $rows 0 1] || $density > [lindex $rows end 1]} {
        error [format "current density %.3g A/um lies outside the chain's pair curves, %.3g to %.3g A/um" \
            $density [lindex $rows 0 1] [lindex $rows end 1]]
    }
    set lower 0
    set upper [expr {$count - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $rows $middle 1] <= $density} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set a [lindex $rows $lower]
    set b [lindex $rows $upper]
    set fraction [expr {log($density / [lindex $a 1]) / log([lindex $b 1] / [lindex $a 1])}]
    return [lmap x $a y $b {expr {$x + $fraction * ($y - $x)}}]
}

proc wake::chain::capacitance {shapes gate} {
    set rows [dict get $shapes capacitor]
    set xs [lmap row $rows {lindex $row 0}]
    set ys [lmap row $rows {lindex $row 1}]
    return [interpolate $xs $ys $gate]
}

# tail current density of the detector's bias-diode geometry at vg, against drain voltage
proc wake::chain::tail_curve {corner detector vg} {
    variable drains
    variable ::wake::sizer::corners
    variable ::wake::sizer::device
    set setting [dict get $corners $corner]
    set finger [dict get $detector finger]
    set densities {}
    foreach drain $drains {
        set point [wake::gmid::lookup $device [dict get $setting process] [dict get $setting temp] \
            -length [dict get $detector length] -width $finger -fingers 1 -vds $drain -vgs $vg]
        lappend densities [expr {[dict get $point id] / $finger}]
    }
    return $densities
}

proc wake::chain::tail_density {curve drain} {
    variable drains
    return [interpolate $drains $curve $drain]
}

# drop across a load chain at tt to its segment length, and the segment's resistance
proc wake::chain::segment {record current drop segments} {
    variable segmentWidth
    variable shortest
    variable longest
    lassign [dict get $record rhigh $segmentWidth] slope intercept
    set target [expr {$drop / $current / $segments}]
    set length [expr {round(($target - $intercept) / $slope * 2) / 2.0}]
    if {$length < $shortest || $length > $longest} {
        error [format "a load of %.0f kohm needs %s segments of %.1f um, outside %s um to %s um" \
            [expr {$target * $segments / 1e3}] $segments $length $shortest $longest]
    }
    return $length
}

# one differential stage at one corner: tail node, output, gain and noise of the pair
proc wake::chain::stage_at {shapes record length finger fingers current load input} {
    variable ::wake::sizer::supply
    set width [expr {2.0 * $finger * $fingers}]
    set half [expr {$current / 2}]
    set density [expr {$half / $width}]
    set output [expr {$supply - $half * $load}]
    set tail [expr {$input - 0.3}]
    for {set k 0} {$k < 4} {incr k} {
        set row [pair_at $shapes $length $finger $density [expr {$output - $tail}] $tail]
        set tail [expr {$input - [lindex $row 0]}]
    }
    lassign $row gate gmId gdsId cgg noise10 noise100 vdsat
    set gm [expr {$gmId * $half}]
    set gds [expr {$gdsId * $half}]
    return [dict create tail $tail output $output gm $gm gds $gds vdsat $vdsat \
        cgg [expr {$cgg * $width}] noise10 [expr {$noise10 * $width}] noise100 [expr {$noise100 * $width}]]
}

# the chain's figures at one corner; context holds the detector's corner figures and curves
proc wake::chain::operate {point corner context} {
    variable finger
    variable overlap
    variable firstWiring
    variable detWiring
    variable firstSegments
    variable stageSegments
    variable shuntSegments
    variable segmentWidth
    variable wiring
    variable noiseLow
    variable ::wake::sizer::boltzmann
    variable ::wake::sizer::charge
    variable ::wake::sizer::corners
    set record [dict get $context record]
    set shapes [dict get $context shapes]
    set detector [dict get $context detector]
    set figures [dict get $context figures]
    set kelvin [expr {[dict get $corners $corner temp] + 273.15}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set unit [expr {4 * $thermal}]
    set reference [expr {[dict get $figures reference_ua] * 1e-6}]
    set perFinger [expr {$reference / (2.0 * [dict get $detector fingers])}]
    set detectorFinger [dict get $detector finger]

    set firstLoad [expr {$firstSegments * [rhigh $record $segmentWidth [dict get $point first_load]]}]
    set stageLoad [expr {$stageSegments * [rhigh $record $segmentWidth [dict get $point stage_load]]}]
    set shunt [expr {2 * $shuntSegments * [rhigh $record $segmentWidth [dict get $point stage_load]]}]

    # every tail mirrors the bias diode through a cascode on vc, so its drain sits at vg
    lassign [cascoded_tail $context [dict get $point first_tail] [dict get $point first_cascode]] firstCurrent firstSource
    lassign [cascoded_tail $context [dict get $point stage_tail] [dict get $point cascode_fingers]] stageCurrent stageSource

    # A1 at the nominal det and with the offset-loop tail on a detector load
    set results {}
    foreach {case input} [list nominal [dict get $figures det_v] lowest [dict get $figures lowest_v]] {
        set first [stage_at $shapes $record [dict get $point first_length] $detectorFinger \
            [dict get $point first_fingers] $firstCurrent $firstLoad $input]
        dict set first current $firstCurrent
        dict set first source $firstSource
        dict set first error [expr {100 * ($firstCurrent / ([dict get $point first_tail] * $perFinger) - 1)}]

        set stages {}
        set previous [dict get $first output]
        for {set k 2} {$k <= 4} {incr k} {
            set current $stageCurrent
            set drain $stageSource
            set stage [stage_at $shapes $record [dict get $point stage_length] $finger \
                [dict get $point stage_fingers] $current $stageLoad $previous]
            dict set stage current $current
            dict set stage source $drain
            dict set stage error [expr {100 * ($current / ([dict get $point stage_tail] * $perFinger) - 1)}]
            lappend stages $stage
            set previous [dict get $stage output]
        }
        dict set results $case [list $first $stages]
    }

    # gains, band and noise at the nominal point
    lassign [dict get $results nominal] first stages
    set gains {}
    set lows {}
    set outputs {}
    set resistance [expr {1.0 / (1.0 / $firstLoad + [dict get $first gds])}]
    lappend gains [expr {[dict get $first gm] * $resistance}]
    lappend outputs $resistance
    foreach stage $stages {
        set full [expr {1.0 / (1.0 / $stageLoad + [dict get $stage gds])}]
        set low [expr {1.0 / (1.0 / $stageLoad + [dict get $stage gds] + 2.0 / $shunt)}]
        lappend gains [expr {[dict get $stage gm] * $full}]
        lappend lows [expr {$low / $full}]
        lappend outputs $full
    }
    set gain [tcl::mathop::* {*}$gains]

    # poles: det under A1's gates, each stage output under the next gates and their overlap times
    # the next gain, A4 under the capacitors
    set band [expr {[dict get $point capacitors] * [capacitance $shapes [dict get [lindex $stages end] output]]}]
    set firstWidth [expr {2.0 * [dict get $point first_fingers] * $detectorFinger}]
    set stageWidth [expr {2.0 * [dict get $point stage_fingers] * $finger}]
    lassign $outputs firstOutput secondOutput thirdOutput fourthOutput
    lassign $gains firstGain secondGain thirdGain fourthGain
    lassign $stages second third fourth
    set last [expr {1.0 / (2 * acos(-1) * $fourthOutput * ($band + $overlap * $stageWidth + $wiring))}]
    set poles [list $last]
    foreach resistance [list $thirdOutput $secondOutput] next [list $fourth $third] nextGain [list $fourthGain $thirdGain] {
        set fixed [expr {$overlap * $stageWidth + [dict get $next cgg] + $wiring}]
        set poles [linsert $poles 0 [node_pole $resistance $fixed [expr {$overlap * $stageWidth}] $nextGain [lindex $poles 0]]]
    }
    set fixed [expr {$overlap * $firstWidth + [dict get $second cgg] + $firstWiring}]
    set poles [linsert $poles 0 [node_pole $firstOutput $fixed [expr {$overlap * $stageWidth}] $secondGain [lindex $poles 0]]]
    set poles [linsert $poles 0 [node_pole [dict get $figures load_ohm] [expr {[dict get $first cgg] + $detWiring}] \
        [expr {$overlap * $firstWidth}] $firstGain [lindex $poles 0]]]
    set limit [band_limit $poles]
    set detTau [expr {1.0 / (2 * acos(-1) * [lindex $poles 0])}]
    set firstTau [expr {1.0 / (2 * acos(-1) * [lindex $poles 1])}]

    # noise referred to det - ref, as A/f + B
    lassign [noise_density $first $firstLoad $second $stageLoad $firstGain $kelvin] flicker white
    set chainNoise [noise_power $flicker $white $noiseLow $limit]
    set detectorNoise [noise_power [dict get $figures flicker_v2] [dict get $figures white_v2] $noiseLow $limit]

    # headroom with the offset-loop tail on a detector load
    lassign [dict get $results lowest] first stages
    set margins [dict create \
        a1_pair_vds [list [expr {[dict get $first output] - [dict get $first tail]}] \
            [expr {max($unit, [dict get $first vdsat])}]] \
        a1_cascode_vds [list [expr {[dict get $first tail] - [dict get $first source]}] $unit] \
        a1_tail_vds [list [dict get $first source] $unit]]
    set k 2
    foreach stage $stages {
        dict set margins a${k}_pair_vds [list [expr {[dict get $stage output] - [dict get $stage tail]}] \
            [expr {max($unit, [dict get $stage vdsat])}]]
        dict set margins a${k}_cascode_vds [list [expr {[dict get $stage tail] - [dict get $stage source]}] $unit]
        dict set margins a${k}_tail_vds [list [dict get $stage source] $unit]
        incr k
    }
    set headroom {}
    dict for {name limits} $margins {
        lassign $limits have need
        if {$headroom eq "" || $have - $need < $headroom} {
            set headroom [expr {$have - $need}]
        }
    }

    lassign [dict get $results nominal] first stages
    set result [dict create \
        chain_gain_db [expr {20 * log10($gain)}] \
        stage1_db [expr {20 * log10([lindex $gains 0])}] \
        stage2_db [expr {20 * log10([lindex $gains 1])}] \
        low_ratio [expr {[tcl::mathop::* {*}$lows]}] \
        band_khz [expr {$limit / 1e3}] \
        det_tau_ns [expr {$detTau * 1e9}] \
        first_tau_ns [expr {$firstTau * 1e9}] \
        chain_ua [expr {([dict get $first current] + [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage current}]]) * 1e6}] \
        chain_headroom_mv [expr {$headroom * 1e3}] \
        tail1_error_pct [dict get $first error] \
        tail2_error_pct [dict get [lindex $stages 0] error] \
        tail3_error_pct [dict get [lindex $stages 1] error] \
        tail4_error_pct [dict get [lindex $stages 2] error] \
        chain_noise_v2 $chainNoise \
        detector_noise_v2 $detectorNoise \
        chain_flicker_v2 $flicker \
        chain_white_v2 $white \
        chain_margins $margins \
        stage_gains $gains \
        stage_lows $lows \
        outputs [concat [list [dict get $first output]] [lmap stage $stages {dict get $stage output}]] \
        tails [concat [list [dict get $first tail]] [lmap stage $stages {dict get $stage tail}]]]
    return $result
}

# The pole of a node under a fixed capacitance and the next stage's gate-drain overlap, which the
# next stage's gain multiplies at the node's own frequency. The tables' gate capacitance already
# holds that overlap once.
proc wake::chain::node_pole {resistance fixed overlapCapacitance gain nextPole} {
    set pole [expr {1.0 / (2 * acos(-1) * $resistance * $fixed)}]
    for {set k 0} {$k < 8} {incr k} {
        set effective [expr {$gain / sqrt(1 + ($pole / $nextPole) ** 2)}]
        set pole [expr {1.0 / (2 * acos(-1) * $resistance * ($fixed + $overlapCapacitance * $effective))}]
    }
    return $pole
}

# -3 dB frequency of a chain of real poles
proc wake::chain::band_limit {poles} {
    set lower 1.0
    set upper [tcl::mathfunc::min {*}$poles]
    set upper [expr {$upper * 2}]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($lower * $upper)}]
        set loss 1.0
        foreach pole $poles {
            set loss [expr {$loss * (1 + ($middle / $pole) ** 2)}]
        }
        if {$loss > 2.0} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [expr {sqrt($lower * $upper)}]
}

# per corner, what the chain takes from a detector: corner data, curves and figures
proc wake::chain::contexts {data shapes detector figures} {
    variable ::wake::sizer::corners
    variable ::wake::detector::cascodeLength
    variable cascodes
    set result {}
    foreach corner [dict keys $corners] {
        set values [dict get $figures $corner]
        set key [list $corner [dict get $detector finger]]
        if {![info exists cascodes($key)]} {
            set cascodes($key) [diode_curve $corner [dict get $detector finger] $cascodeLength]
        }
        dict set result $corner [dict create record [dict get $data $corner] shapes [dict get $shapes $corner] \
            detector $detector figures $values cascode $cascodes($key) \
            tail [tail_curve $corner $detector [expr {[dict get $values vg_mv] / 1e3}]]]
    }
    return $result
}

# A candidate whose load or current density lies outside the grids is passed over; any other
# error stops the sizing, so that a fault in the model never thins the candidates unseen.
proc wake::chain::infeasible {message} {
    if {![regexp {lies outside|, outside } $message]} {
        error $message
    }
}

# A1 alone at every corner, at the nominal det and at the lowest
proc wake::chain::first_options {contexts} {
    variable firstLengths
    variable firstFingers
    variable firstTails
    variable firstDrops
    variable firstSegments
    variable segmentWidth
    variable ::wake::sizer::boltzmann
    variable ::wake::sizer::charge
    variable ::wake::sizer::corners
    set tt [dict get $contexts tt]
    set detector [dict get $tt detector]
    set perFinger [expr {[dict get $tt figures reference_ua] * 1e-6 / (2.0 * [dict get $detector fingers])}]
    set result {}
    foreach length $firstLengths {
        foreach fingers $firstFingers {
            foreach tail $firstTails {
                foreach drop $firstDrops {
                    if {[catch {
                        set segment [segment [dict get $tt record] [expr {$tail * $perFinger / 2}] $drop $firstSegments]
                        set option [dict create first_length $length first_fingers $fingers first_tail $tail \
                            first_cascode [expr {max(1, round(2.0 * $tail / [dict get $detector fingers]))}] \
                            first_load $segment]
                        dict for {corner context} $contexts {
                            dict set option $corner [first_at $option $context]
                        }
                    } message]} {
                        infeasible $message
                        continue
                    }
                    lappend result $option
                }
            }
        }
    }
    return $result
}

proc wake::chain::first_at {option context} {
    variable firstSegments
    variable segmentWidth
    set record [dict get $context record]
    set figures [dict get $context figures]
    set load [expr {$firstSegments * [rhigh $record $segmentWidth [dict get $option first_load]]}]
    lassign [cascoded_tail $context [dict get $option first_tail] [dict get $option first_cascode]] current source
    set result [dict create load $load]
    foreach {case input} [list nominal [dict get $figures det_v] lowest [dict get $figures lowest_v]] {
        set stage [stage_at [dict get $context shapes] $record [dict get $option first_length] \
            [dict get $context detector finger] [dict get $option first_fingers] $current $load $input]
        dict set stage current $current
        dict set stage source $source
        dict set result $case $stage
    }
    return $result
}

# tail current and tail drain voltage of a mirror of the bias diode under a cascode on vc
proc wake::chain::cascoded_tail {context fingers cascodeFingers} {
    variable ::wake::detector::cascodeLength
    set record [dict get $context record]
    set figures [dict get $context figures]
    set finger [dict get $context detector finger]
    set vg [expr {[dict get $figures vg_mv] / 1e3}]
    set vc [expr {[dict get $figures vc_mv] / 1e3}]
    set cascodeWidth [expr {$cascodeFingers * $finger}]
    set drain $vg
    for {set j 0} {$j < 4} {incr j} {
        set current [expr {$fingers * $finger * [tail_density [dict get $context tail] [expr {max($drain, 0.05)}]]}]
        set gate [expr {[diode_gate [dict get $context cascode] [expr {$current / $cascodeWidth}]] \
            + [body_shift $record $cascodeLength $finger $drain]}]
        set drain [expr {$vc - $gate}]
    }
    return [list $current $drain]
}

# A2 to A4 alone at every corner, each fed from a stage like itself
proc wake::chain::stage_options {contexts} {
    variable stageLengths
    variable stageFingers
    variable stageTails
    variable stageDrops
    variable stageSegments
    set tt [dict get $contexts tt]
    set detector [dict get $tt detector]
    set perFinger [expr {[dict get $tt figures reference_ua] * 1e-6 / (2.0 * [dict get $detector fingers])}]
    set result {}
    foreach length $stageLengths {
        foreach fingers $stageFingers {
            foreach tail $stageTails {
                set cascode [expr {max(1, round(2.0 * $tail / [dict get $detector fingers]))}]
                foreach drop $stageDrops {
                    if {[catch {
                        set segment [segment [dict get $tt record] [expr {$tail * $perFinger / 2}] $drop $stageSegments]
                        set option [dict create stage_length $length stage_fingers $fingers stage_tail $tail \
                            cascode_fingers $cascode stage_load $segment]
                        dict for {corner context} $contexts {
                            dict set option $corner [stage_alone $option $context]
                        }
                    } message]} {
                        infeasible $message
                        continue
                    }
                    lappend result $option
                }
            }
        }
    }
    return $result
}

proc wake::chain::stage_alone {option context} {
    variable stageSegments
    variable shuntSegments
    variable segmentWidth
    variable ::wake::detector::cascodeLength
    variable ::wake::sizer::supply
    set record [dict get $context record]
    set figures [dict get $context figures]
    set detector [dict get $context detector]
    set finger [dict get $detector finger]
    set vg [expr {[dict get $figures vg_mv] / 1e3}]
    set vc [expr {[dict get $figures vc_mv] / 1e3}]
    set resistance [rhigh $record $segmentWidth [dict get $option stage_load]]
    set load [expr {$stageSegments * $resistance}]
    set shunt [expr {2 * $shuntSegments * $resistance}]
    lassign [cascoded_tail $context [dict get $option stage_tail] [dict get $option cascode_fingers]] current drain
    set output [expr {$supply - $current / 2 * $load}]
    set stage [stage_at [dict get $context shapes] $record [dict get $option stage_length] \
        $wake::chain::finger [dict get $option stage_fingers] $current $load $output]
    set full [expr {1.0 / (1.0 / $load + [dict get $stage gds])}]
    set low [expr {1.0 / (1.0 / $load + [dict get $stage gds] + 2.0 / $shunt)}]
    dict set stage current $current
    dict set stage source $drain
    dict set stage load $load
    dict set stage gain [expr {[dict get $stage gm] * $full}]
    dict set stage ratio [expr {$low / $full}]
    dict set stage resistance $full
    dict set stage gate [expr {$output - [dict get $stage tail]}]
    return $stage
}

# capacitor units that put A4's pole at tt nearest the band's target, and every corner's
# above the least band, or none
proc wake::chain::capacitors {option contexts} {
    variable band
    variable leastBand
    variable wiring
    variable capacitorCounts
    set best {}
    foreach count $capacitorCounts {
        set poles {}
        dict for {corner context} $contexts {
            set stage [dict get $option $corner]
            set unit [capacitance [dict get $context shapes] [dict get $stage output]]
            dict set poles $corner [expr {1.0 / (2 * acos(-1) * [dict get $stage resistance] * ($count * $unit + $wiring))}]
        }
        if {[tcl::mathfunc::min {*}[dict values $poles]] < $leastBand} continue
        set miss [expr {abs(log([dict get $poles tt] / $band))}]
        if {$best eq "" || $miss < [lindex $best 1]} {
            set best [list $count $miss $poles]
        }
    }
    return [lindex $best 0]
}

# chain candidates for one detector that hold every limit, the least current first
proc wake::chain::size_for {data shapes detector figures} {
    variable finger
    variable overlap
    variable firstWiring
    variable detWiring
    variable greatestFirstTau
    variable greatestTau
    variable leastGain
    variable noiseShare
    variable noiseLow
    variable wiring
    variable leastBand
    variable kept
    variable ::wake::sizer::corners
    variable ::wake::sizer::boltzmann
    variable ::wake::sizer::charge
    variable ::wake::sizer::power
    set contexts [contexts $data $shapes $detector $figures]
    set firsts [first_options $contexts]
    set stages [stage_options $contexts]
    set least [expr {10 ** ($leastGain / 20.0)}]
    set units {}
    foreach corner [dict keys $corners] {
        dict set units $corner [expr {4 * $boltzmann * ([dict get $corners $corner temp] + 273.15) / $charge}]
    }

    # A4's pole and the stage's own figures, with the capacitors chosen once per stage design
    set stageRows {}
    foreach option $stages {
        set count [capacitors $option $contexts]
        if {$count eq ""} continue
        dict set option capacitors $count
        set usable 1
        foreach corner [dict keys $corners] {
            set stage [dict get $option $corner]
            set unit [dict get $units $corner]
            if {[dict get $stage output] - [dict get $stage tail] < max($unit, [dict get $stage vdsat])
                    || [dict get $stage tail] - [dict get $stage source] < $unit
                    || [dict get $stage source] < $unit} {
                set usable 0
                break
            }
            set capacitance [expr {$count * [capacitance [dict get $contexts $corner shapes] [dict get $stage output]] + $wiring}]
            dict set option $corner pole [expr {1.0 / (2 * acos(-1) * [dict get $stage resistance] * $capacitance)}]
        }
        if {$usable} {
            lappend stageRows $option
        }
    }

    set found {}
    foreach first $firsts {
        foreach option $stageRows {
            set usable 1
            set row [dict create current [expr {[dict get $first ff_hot nominal current] \
                + 3 * [dict get $option ff_hot current]}]]
            foreach corner [dict keys $corners] {
                set one [dict get $first $corner]
                set nominal [dict get $one nominal]
                set lowest [dict get $one lowest]
                set stage [dict get $option $corner]
                set unit [dict get $units $corner]
                set g1 [expr {[dict get $nominal gm] / (1.0 / [dict get $one load] + [dict get $nominal gds])}]
                set gain [expr {$g1 * [dict get $stage gain] ** 3}]
                set tail2 [expr {[dict get $lowest output] - [dict get $stage gate]}]
                if {$gain < $least
                        || [dict get $lowest output] - [dict get $lowest tail] < max($unit, [dict get $lowest vdsat])
                        || [dict get $lowest tail] - [dict get $lowest source] < $unit
                        || [dict get $lowest source] < $unit
                        || [dict get $stage output] - $tail2 < max($unit, [dict get $stage vdsat])
                        || $tail2 - [dict get $stage source] < $unit
                        || [dict get $stage pole] < $leastBand} {
                    set usable 0
                    break
                }
                set limit [dict get $stage pole]
                set values [dict get $contexts $corner figures]
                set kelvin [expr {[dict get $corners $corner temp] + 273.15}]
                lassign [noise_density $nominal [dict get $one load] $stage [dict get $stage load] $g1 $kelvin] flicker white
                set chain [noise_power $flicker $white $noiseLow $limit]
                set detectorNoise [noise_power [dict get $values flicker_v2] [dict get $values white_v2] $noiseLow $limit]
                if {$chain > $noiseShare * $detectorNoise} {
                    set usable 0
                    break
                }
                # the overlaps at a gain of one, for the short list only; evaluate takes them exactly
                set firstWidth [expr {2.0 * [dict get $first first_fingers] * [dict get $detector finger]}]
                set stageWidth [expr {2.0 * [dict get $option stage_fingers] * $finger}]
                set firstTau [expr {($overlap * ($firstWidth + $stageWidth) + [dict get $stage cgg] + $firstWiring) \
                    / (1.0 / [dict get $one load] + [dict get $nominal gds])}]
                set detTau [expr {[dict get $values load_ohm] * ([dict get $nominal cgg] + $overlap * $firstWidth + $detWiring)}]
                if {$firstTau > $greatestFirstTau * 1e-9 || $detTau > $greatestTau * 1e-9} {
                    set usable 0
                    break
                }
                if {$corner eq "tt"} {
                    dict set row ratio [expr {[dict get $values responsivity_vpw] * $power \
                        / sqrt($chain + $detectorNoise)}]
                }
            }
            if {!$usable} continue
            lappend found [list [dict get $row current] [dict get $row ratio] $first $option]
        }
    }

    # the least current, then the front of s/sigma at tt against it
    set finalists {}
    set best {}
    foreach entry [lsort -real -index 0 [lsort -real -decreasing -index 1 $found]] {
        lassign $entry current ratio
        if {$best ne "" && $ratio <= $best * 1.005} continue
        set best $ratio
        lappend finalists $entry
    }
    set result {}
    foreach entry $finalists {
        lassign $entry current ratio first option
        set point [dict create first_finger [dict get $detector finger]]
        foreach key {first_length first_fingers first_tail first_cascode first_load} {
            dict set point $key [dict get $first $key]
        }
        foreach key {stage_length stage_fingers stage_tail cascode_fingers stage_load capacitors} {
            dict set point $key [dict get $option $key]
        }
        if {[catch {evaluate $point $contexts} outcome]} {
            infeasible $outcome
            continue
        }
        lassign $outcome point chainFigures refused
        if {[llength $refused] > 0} continue
        lappend result [dict create point $point figures $chainFigures]
        if {[llength $result] >= $kept} break
    }
    return $result
}

# noise density of A1's and A2's pairs and loads referred to det - ref, as A/f + B
proc wake::chain::noise_density {first firstLoad second secondLoad g1 kelvin} {
    variable ::wake::sizer::boltzmann
    lassign [flicker_fit [dict get $first noise10] [dict get $first noise100]] firstFlicker firstWhite
    lassign [flicker_fit [dict get $second noise10] [dict get $second noise100]] secondFlicker secondWhite
    set gm1 [dict get $first gm]
    set gm2 [dict get $second gm]
    set flicker [expr {2 * $firstFlicker / $gm1 ** 2 + 2 * $secondFlicker / ($gm2 * $g1) ** 2}]
    set white [expr {2 * ($firstWhite + 4 * $boltzmann * $kelvin / $firstLoad) / $gm1 ** 2 \
        + 2 * ($secondWhite + 4 * $boltzmann * $kelvin / $secondLoad) / ($gm2 * $g1) ** 2}]
    return [list $flicker $white]
}

# exact figures at every corner, with the capacitor count that puts the band at tt nearest its
# target and keeps every corner at or above the least band
proc wake::chain::evaluate {point contexts} {
    variable band
    variable leastBand
    variable capacitorCounts
    variable ::wake::sizer::corners
    set best {}
    set first {}
    foreach count $capacitorCounts {
        dict set point capacitors $count
        set figures {}
        foreach corner [dict keys $corners] {
            dict set figures $corner [operate $point $corner [dict get $contexts $corner]]
        }
        if {$first eq ""} {
            set first [list $point $figures]
        }
        if {[lindex [worst_of $figures band_khz] 1] < $leastBand / 1e3} continue
        set miss [expr {abs(log([dict get $figures tt band_khz] * 1e3 / $band))}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $point $figures]
        }
    }
    if {$best eq ""} {
        lassign $first point figures
    } else {
        lassign $best miss point figures
    }
    return [list $point $figures [refusals $figures]]
}

# the reasons a chain is refused, empty when it is kept
proc wake::chain::refusals {figures} {
    variable greatestFirstTau
    variable greatestTau
    variable leastGain
    variable leastBand
    variable noiseShare
    set reasons {}
    lassign [worst_of $figures chain_gain_db] corner value
    if {$value < $leastGain} {
        lappend reasons "chain gain [past $value $leastGain below 2] dB at $corner"
    }
    lassign [worst_of $figures chain_headroom_mv] corner value
    if {$value < 0} {
        lappend reasons "chain headroom [past $value 0 below 1] mV at $corner"
    }
    lassign [worst_of $figures det_tau_ns] corner value
    if {$value > $greatestTau} {
        lappend reasons "det time constant [past $value $greatestTau above 2] ns at $corner"
    }
    lassign [worst_of $figures first_tau_ns] corner value
    if {$value > $greatestFirstTau} {
        lappend reasons "A1 output time constant [past $value $greatestFirstTau above 2] ns at $corner"
    }
    lassign [worst_of $figures band_khz] corner value
    if {$value < $leastBand / 1e3} {
        lappend reasons "band [past $value [expr {$leastBand / 1e3}] below 1] kHz at $corner"
    }
    dict for {corner values} $figures {
        set share [expr {[dict get $values chain_noise_v2] / [dict get $values detector_noise_v2]}]
        if {$share > $noiseShare} {
            lappend reasons "chain noise [past $share $noiseShare above 3] of the detector's at $corner"
            break
        }
    }
    return $reasons
}

proc wake::chain::describe {point} {
    return [format "A1 %d x %g um / %g um (m=2) on %d tail fingers, A2 to A4 %d x %g um / %g um (m=2) on %d tail fingers, loads %d x %g um and %d x %g um, %d capacitor units" \
        [dict get $point first_fingers] [dict get $point first_finger] [dict get $point first_length] [dict get $point first_tail] \
        [dict get $point stage_fingers] $wake::chain::finger [dict get $point stage_length] [dict get $point stage_tail] \
        $wake::chain::firstSegments [dict get $point first_load] $wake::chain::stageSegments [dict get $point stage_load] \
        [dict get $point capacitors]]
}
