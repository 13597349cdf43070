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
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]
    variable sweep {0 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6}

    # the whole offset-loop tail, on one detector load in the headroom tables
    variable offsetTail 3e-6

    # current at ff_hot: the specification's limit, and what the blocks not yet sized take
    variable binding 200e-6
    variable rest {offset 5.5 integrator 0.9 latch 0.4 bias 5.5}

    # Both threshold margins of 3.5 sigma at tt, with the baseline shift of a 1.1 kHz loop
    # corner over a 120 us pattern, need s/sigma of about 9.7.
    variable margin 3.5
    variable loopCorner 1.1e3
    variable pattern 120e-6
    variable knee 0.1
    variable shortBand 300e3
    variable perBin 3

    # how each figure's worst is picked over the corners
    variable senses {
        responsivity_vpw least
        headroom_mv least
        nep_pw greatest
        idd_ua greatest
        chain_gain_db least
        chain_headroom_mv least
        band_khz least
        s_sigma least
        chain_ua greatest
        det_tau_ns greatest
        first_tau_ns greatest
    }
    variable columns {
        corner responsivity_vpw nep_pw nep_10k_pw nep_200k_pw sensitivity_dbm idd_ua det_ua
        reference_ua mirror_error_pct vg_mv vc_mv dp_mv det_v headroom_mv chain_gain_db stage1_db
        stage2_db low_ratio band_khz det_tau_ns first_tau_ns chain_ua chain_headroom_mv tail1_error_pct tail2_error_pct
        tail3_error_pct tail4_error_pct sigma_uv s_sigma
    }

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# resistors and body effect at one corner
proc wake::sizer::corner_deck {corner} {
    variable corners
    variable device
    variable ::wake::detector::biasWidth
    variable ::wake::detector::biasLengths
    variable ::wake::detector::loadWidth
    variable ::wake::detector::termination
    variable ::wake::detector::cascodeLength
    variable ::wake::detector::fingerWidths
    variable ::wake::chain::firstLengths
    variable ::wake::chain::stageLengths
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
    foreach length [concat $firstLengths $stageLengths] {
        lappend probes [list $length $::wake::chain::finger]
    }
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
    variable ::wake::detector::biasWidth
    variable ::wake::detector::biasLengths
    variable ::wake::detector::loadWidth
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

# the corner and value of the least or greatest figure over the corners, the first corner on a tie
proc wake::sizer::pick {figures name sense {label ""}} {
    if {$sense ni {least greatest}} {
        error "a pick is least or greatest, not $sense"
    }
    if {$label eq ""} {
        set label $sense
    }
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
        error "no corners to pick the $label $name from"
    }
    return $found
}

# worst corner of one figure
proc wake::sizer::worst_of {figures name} {
    variable senses
    if {![dict exists $senses $name]} {
        error "no worst is defined for $name"
    }
    return [pick $figures $name [dict get $senses $name] worst]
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

proc wake::sizer::format_value {value} {
    return [format %.5g $value]
}

proc wake::sizer::write_csv {path figures} {
    variable columns
    set out [open $path.part w]
    puts $out "# generated by bin/wake size (lib/wake/sizer.tcl) from the gm/ID tables and corner runs of the kit's resistors, predicted figures of the chosen detector and baseband chain"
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

# noise of the form A/f + B through the tables' densities at 10 kHz and 100 kHz
proc wake::sizer::flicker_fit {at10k at100k} {
    set a [expr {($at10k - $at100k) / (1e-4 - 1e-5)}]
    return [list $a [expr {$at100k - $a * 1e-5}]]
}

# power of A/f + B from one frequency to another
proc wake::sizer::noise_power {flicker white low high} {
    return [expr {$flicker * log($high / $low) + $white * ($high - $low)}]
}

# s/sigma that both threshold margins need at tt
proc wake::sizer::needed_ratio {} {
    variable margin
    variable loopCorner
    variable pattern
    variable pi
    set shift [expr {(1 - exp(-2 * $pi * $loopCorner * $pattern)) / 2}]
    return [expr {2 * $margin / (1 - $shift)}]
}

# detector and chain at every corner, with the figures that need both
proc wake::sizer::receiver {detector chain} {
    variable power
    set figures {}
    dict for {corner values} [dict get $detector figures] {
        set more [dict get $chain figures $corner]
        set merged [dict merge $values $more]
        set flicker [expr {[dict get $values flicker_v2] + [dict get $more chain_flicker_v2]}]
        set white [expr {[dict get $values white_v2] + [dict get $more chain_white_v2]}]
        set responsivity [dict get $values responsivity_vpw]
        set low $wake::detector::low
        set high $wake::detector::high
        set nep [expr {sqrt($flicker * log($high / $low) / ($high - $low) + $white) / $responsivity}]
        set sigma [expr {sqrt([dict get $more chain_noise_v2] + [dict get $more detector_noise_v2])}]
        dict set merged nep_pw [expr {$nep * 1e12}]
        dict set merged nep_10k_pw [expr {sqrt($flicker / $low + $white) / $responsivity * 1e12}]
        dict set merged nep_200k_pw [expr {sqrt($flicker / $high + $white) / $responsivity * 1e12}]
        dict set merged sensitivity_dbm [wake::link::sensitivity $nep $wake::detector::bandwidth $wake::detector::snr]
        dict set merged idd_ua [expr {[dict get $values idd_ua] + [dict get $more chain_ua]}]
        dict set merged sigma_uv [expr {$sigma * 1e6}]
        dict set merged s_sigma [expr {$responsivity * $power / $sigma}]
        dict set figures $corner $merged
    }
    set refused [concat [dict get $detector refusals] [wake::chain::refusals [dict get $chain figures]]]
    return [dict create detector [dict get $detector point] chain [dict get $chain point] figures $figures \
        refusals $refused]
}

proc wake::sizer::budget {} {
    variable binding
    variable rest
    return [expr {($binding - [tcl::mathop::+ {*}[dict values $rest]] * 1e-6) * 1e6}]
}

# The margins first: the least ff_hot current among the receivers that reach s/sigma for both
# margins at tt. Else the knee: the least current within 10 % of the best s/sigma at tt.
proc wake::sizer::choose {receivers {ceiling ""}} {
    variable knee
    set limit [expr {$ceiling eq "" ? [budget] : $ceiling}]
    set needed [needed_ratio]
    set within {}
    set over {}
    foreach receiver $receivers {
        if {[llength [dict get $receiver refusals]] > 0} continue
        set figures [dict get $receiver figures]
        set current [dict get $figures ff_hot idd_ua]
        set ratio [dict get $figures tt s_sigma]
        if {$current <= $limit} {
            lappend within [list $current $ratio $receiver]
        } else {
            lappend over $current
        }
    }
    if {[llength $within] == 0} {
        if {[llength $over] == 0} {
            error "no receiver holds every limit"
        }
        error [format "every receiver that holds every limit takes more than %.1f uA at ff_hot, the least %s uA" \
            $limit [past [tcl::mathfunc::min {*}$over] $limit above 1]]
    }
    set ordered [lsort -real -index 0 [lsort -real -decreasing -index 1 $within]]
    foreach entry $ordered {
        if {[lindex $entry 1] >= $needed} {
            return [dict create receiver [lindex $entry 2] rule margins needed $needed limit $limit \
                best [lindex $entry 1]]
        }
    }
    set best [tcl::mathfunc::max {*}[lmap entry $within {lindex $entry 1}]]
    foreach entry $ordered {
        if {[lindex $entry 1] >= (1 - $knee) * $best} {
            return [dict create receiver [lindex $entry 2] rule knee needed $needed limit $limit best $best]
        }
    }
    error "no knee found below a best s/sigma of $best"
}

# the best s/sigma at tt for each step of ff_hot supply current, where it rises
proc wake::sizer::front {receivers {step 10}} {
    set best {}
    foreach receiver $receivers {
        if {[llength [dict get $receiver refusals]] > 0} continue
        set figures [dict get $receiver figures]
        set current [dict get $figures ff_hot idd_ua]
        set bin [expr {int(ceil($current / double($step))) * $step}]
        set ratio [dict get $figures tt s_sigma]
        if {![dict exists $best $bin] || $ratio > [lindex [dict get $best $bin] 0]} {
            dict set best $bin [list $ratio $current $receiver]
        }
    }
    set result {}
    set greatest {}
    foreach bin [lsort -integer [dict keys $best]] {
        lassign [dict get $best $bin] ratio current receiver
        if {$greatest ne "" && $ratio <= $greatest} continue
        set greatest $ratio
        lappend result [list $bin $current $ratio [worst_of [dict get $receiver figures] s_sigma] $receiver]
    }
    return $result
}

# per ff_hot current step, the detectors of best s/sigma alone over 1 kHz to the nominal band
proc wake::sizer::short_list {candidates {step 2}} {
    variable power
    variable perBin
    variable shortBand
    set bins {}
    foreach candidate $candidates {
        if {[llength [dict get $candidate refusals]] > 0} continue
        set tt [dict get $candidate figures tt]
        set noise [noise_power [dict get $tt flicker_v2] [dict get $tt white_v2] 1e3 $shortBand]
        set ratio [expr {[dict get $tt responsivity_vpw] * $power / sqrt($noise)}]
        set bin [expr {int([dict get $candidate figures ff_hot idd_ua] / $step)}]
        dict lappend bins $bin [list $ratio $candidate]
    }
    set result {}
    foreach bin [lsort -integer [dict keys $bins]] {
        foreach entry [lrange [lsort -real -decreasing -index 0 [dict get $bins $bin]] 0 [expr {$perBin - 1}]] {
            lappend result [lindex $entry 1]
        }
    }
    return $result
}

proc wake::sizer::parts {jobs workers what} {
    set results [wake::ngspice::parallel $jobs $workers]
    set values {}
    foreach {part command} $jobs {
        lassign [dict get $results $part] code output
        if {$code != 0} {
            error "$what [file tail $part] failed: [string trim $output]"
        }
        lappend values [read_value [file join $part out.txt]]
    }
    return $values
}

proc wake::sizer::size {folder {workers 0} {ceiling ""}} {
    variable corners
    variable root
    set data [corner_data $folder]
    set cornerFile [file normalize [file join $folder corners.txt]]
    write_value $cornerFile $data
    set wake [file join $root bin wake]

    # detector candidates, one process for each finger width and length
    set jobs {}
    foreach finger $wake::detector::fingerWidths {
        foreach length $wake::detector::lengths {
            set part [file join $folder parts ${finger}_$length]
            file delete -force $part
            file mkdir $part
            lappend jobs $part [list [info nameofexecutable] $wake size-part $finger $length $cornerFile \
                [file normalize [file join $part out.txt]]]
        }
    }
    set detectors [concat {*}[parts $jobs $workers "sizing part"]]

    # chain pair curves, one process for each corner
    set jobs {}
    foreach corner [dict keys $corners] {
        set part [file join $folder shapes $corner]
        file delete -force $part
        file mkdir $part
        lappend jobs $part [list [info nameofexecutable] $wake chain-shapes $corner \
            [file normalize [file join $part out.txt]]]
    }
    set shapes {}
    foreach corner [dict keys $corners] value [parts $jobs $workers "chain curves"] {
        dict set shapes $corner $value
    }
    set shapeFile [file normalize [file join $folder shapes.txt]]
    write_value $shapeFile $shapes

    # chains for the short list of detectors, in slices
    set chosen [short_list $detectors]
    set count [expr {$workers > 0 ? $workers : [wake::ngspice::workers]}]
    set slices [expr {max(1, min([llength $chosen], 2 * $count))}]
    set jobs {}
    for {set k 0} {$k < $slices} {incr k} {
        set part [file join $folder chains $k]
        file delete -force $part
        file mkdir $part
        set slice {}
        for {set j $k} {$j < [llength $chosen]} {incr j $slices} {
            lappend slice [lindex $chosen $j]
        }
        write_value [file join $part detectors.txt] $slice
        lappend jobs $part [list [info nameofexecutable] $wake size-chain $cornerFile $shapeFile \
            [file normalize [file join $part detectors.txt]] [file normalize [file join $part out.txt]]]
    }
    set receivers [concat {*}[parts $jobs $workers "chain slice"]]
    set choice [choose $receivers $ceiling]
    return [dict create data $data detectors $detectors receivers $receivers choice $choice \
        front [front $receivers] short [llength $chosen]]
}

# receivers for a slice of detectors
proc wake::sizer::size_chains {data shapes detectors} {
    set result {}
    foreach detector $detectors {
        foreach chain [wake::chain::size_for $data $shapes [dict get $detector point] [dict get $detector figures]] {
            lappend result [receiver $detector $chain]
        }
    }
    return $result
}

proc wake::sizer::table {names figures} {
    set lines [list "| corner | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"]
    dict for {corner values} $figures {
        lappend lines "| $corner | [join [lmap name $names {format_value [dict get $values $name]}] { | }] |"
    }
    return $lines
}

proc wake::sizer::margin_table {figures key} {
    set names [dict keys [dict get [lindex $figures 1] $key]]
    set lines [list "| corner | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"]
    dict for {corner values} $figures {
        set cells {}
        foreach name $names {
            lassign [dict get $values $key $name] have need
            lappend cells [format "%.0f (%.0f)" [expr {$have * 1e3}] [expr {$need * 1e3}]]
        }
        lappend lines "| $corner | [join $cells { | }] |"
    }
    return $lines
}

proc wake::sizer::report {path result seconds} {
    variable corners
    set choice [dict get $result choice]
    set chosen [dict get $choice receiver]
    set detector [dict get $chosen detector]
    set chain [dict get $chosen chain]
    set figures [dict get $chosen figures]
    lassign [wake::detector::geometry $detector] pairWidth cascodeWidth diodeWidth
    set finger [dict get $detector finger]

    set lines [list "# Receiver sizing" ""]
    lappend lines "Generated by bin/wake size (lib/wake/sizer.tcl, detector.tcl, chain.tcl) in [format %.0f $seconds] s." ""
    lappend lines "## Chosen point" ""
    set needed [dict get $choice needed]
    if {[dict get $choice rule] eq "margins"} {
        lappend lines [format "The point is the least supply current at ff_hot among the receivers whose s/sigma at tt reaches %.2f, which both threshold margins of 3.5 sigma need." $needed]
    } else {
        lappend lines [format "No receiver within %.1f uA at ff_hot reaches the s/sigma of %.2f at tt that both threshold margins of 3.5 sigma need. The point is the knee of the front, the least current whose s/sigma at tt lies within %.0f %% of the best, %.2f." \
            [dict get $choice limit] $needed [expr {$wake::sizer::knee * 100}] [dict get $choice best]]
    }
    lappend lines "" "| part | size |" "|---|---|"
    lappend lines "| pair, replica and bias diode, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$pairWidth / 2}] [dict get $detector length] [dict get $detector fingers]] |"
    lappend lines "| cascodes, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$cascodeWidth / 2}] $wake::detector::cascodeLength $wake::detector::cascodeFingers] |"
    lappend lines "| cascode diode | [format "w=%gu l=%gu ng=%d m=4" [expr {$diodeWidth / 4}] $wake::detector::cascodeLength $wake::detector::diodeFingers] |"
    lappend lines "| detector loads, each side | [format "2 rhigh segments w=%gu l=%gu" $wake::detector::loadWidth [dict get $detector load]] |"
    lappend lines "| bias resistor | [format "%d rhigh segments w=%gu l=%gu" [dict get $detector bias_count] $wake::detector::biasWidth [dict get $detector bias_length]] |"
    lappend lines "| design current | [format "%g uA per detector device at tt" [dict get $detector current]] |"
    set chainFinger $wake::chain::finger
    lappend lines "| A1 pair, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$finger * [dict get $chain first_fingers]}] [dict get $chain first_length] [dict get $chain first_fingers]] |"
    lappend lines "| A1 tail and cascode | [format "%d and %d fingers of %g um, l=%gu and l=%gu" [dict get $chain first_tail] [dict get $chain first_cascode] $finger [dict get $detector length] $wake::detector::cascodeLength] |"
    lappend lines "| A1 loads, each side | [format "%d rhigh segments w=%gu l=%gu" $wake::chain::firstSegments $wake::chain::segmentWidth [dict get $chain first_load]] |"
    lappend lines "| A2 to A4 pairs, each | [format "w=%gu l=%gu ng=%d m=2" [expr {$chainFinger * [dict get $chain stage_fingers]}] [dict get $chain stage_length] [dict get $chain stage_fingers]] |"
    lappend lines "| A2 to A4 tails and cascodes | [format "%d and %d fingers of %g um, l=%gu and l=%gu" [dict get $chain stage_tail] [dict get $chain cascode_fingers] $finger [dict get $detector length] $wake::detector::cascodeLength] |"
    lappend lines "| A2 to A4 loads, each side | [format "%d rhigh segments w=%gu l=%gu" $wake::chain::stageSegments $wake::chain::segmentWidth [dict get $chain stage_load]] |"
    lappend lines "| low-gain shunt halves | [format "%d segment each, like the loads" $wake::chain::shuntSegments] |"
    lassign $wake::chain::capacitorSize capWidth capLength
    lappend lines "| band-limit capacitors, each output | [format "%d NMOS units w=%gu l=%gu" [dict get $chain capacitors] $capWidth $capLength] |" ""

    lappend lines "## Predicted figures" "" "Detector and whole receiver:" ""
    lappend lines {*}[table {responsivity_vpw nep_pw sensitivity_dbm idd_ua det_ua reference_ua mirror_error_pct vg_mv vc_mv det_v sigma_uv s_sigma} $figures]
    lappend lines "" "Chain:" ""
    lappend lines {*}[table {chain_gain_db stage1_db stage2_db low_ratio band_khz det_tau_ns first_tau_ns chain_ua chain_headroom_mv tail1_error_pct tail2_error_pct} $figures]
    lappend lines "" "Worst corners: [join [lmap {name found} [worst $figures] {format "%s %s at %s" $name [format_value [lindex $found 1]] [lindex $found 0]}] {, }]." ""
    lappend lines "The low-gain ratio is that of the whole chain with A2 to A4 switched by settle. sigma is the noise referred to det from 1 kHz to the band limit, of detector and chain, and s is the step of -40 dBm at det." ""

    lappend lines "## Headroom" "" "Each entry is the voltage and, in parentheses, the least that it needs, in mV, with the whole offset-loop tail on one detector load." "" "Detector:" ""
    lappend lines {*}[margin_table $figures margins] "" "Chain:" ""
    lappend lines {*}[margin_table $figures chain_margins] ""

    lappend lines "## Front" "" "The best s/sigma at tt for each 10 uA of supply current at ff_hot (detector and chain), with the worst corner's s/sigma, among the receivers that hold every limit." ""
    lappend lines "| up to (uA) | supply at ff_hot (uA) | s/sigma at tt | worst s/sigma | detector | chain |" "|---|---|---|---|---|---|"
    foreach entry [dict get $result front] {
        lassign $entry bin current ratio worst receiver
        lappend lines [format "| %d | %.1f | %.2f | %.2f at %s | %s | %s |" $bin $current $ratio [lindex $worst 1] [lindex $worst 0] \
            [wake::detector::describe [dict get $receiver detector]] [wake::chain::describe [dict get $receiver chain]]]
    }

    set kept 0
    set reasons {}
    foreach candidate [dict get $result detectors] {
        set refused [dict get $candidate refusals]
        if {[llength $refused] == 0} {
            incr kept
            continue
        }
        foreach reason $refused {
            dict incr reasons [lindex [regexp -inline {^[a-z ]+[a-z]} $reason] 0]
        }
    }
    lappend lines "" "## Candidates" "" "[llength [dict get $result detectors]] detector candidates, $kept within the detector's limits, of which [dict get $result short] were given chains (the best s/sigma at tt for each 2 uA of detector current at ff_hot), making [llength [dict get $result receivers]] receivers. Reasons for refusing a detector, counted once for each candidate that has them:" ""
    lappend lines "| reason | candidates |" "|---|---|"
    foreach kind [lsort [dict keys $reasons]] {
        lappend lines "| $kind | [dict get $reasons $kind] |"
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}
