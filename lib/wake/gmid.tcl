namespace eval wake::gmid {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable lengths {0.13 0.18 0.25 0.35 0.5 0.7 1 1.4 2 2.8 4 5.6 8}
    variable fingerWidths {0.15 0.2 0.3 0.5 1 2 5 10}
    variable drains {0.05 0.1 0.2 0.4 0.6 0.9 1.2}
    variable gateStep 0.01
    variable gateTop 1.2

    variable header {
        length_um finger_width_um vds_v vgs_v id_a_per_um gm_over_id_1_per_v
        gds_over_id_1_per_v gm2_over_id_1_per_v2 cgg_f_per_um noise_10khz_a2_per_hz_um
        noise_100khz_a2_per_hz_um vdsat_v vth_v ioff_a_per_um
    }
    variable keys {
        length finger vds vgs id gm_id gds_id gm2_id cgg noise_10k noise_100k vdsat vth ioff
    }
    # geometric between positive neighbours, except along vds
    variable logKeys {id cgg noise_10k noise_100k ioff}
    variable opVars {gm gds cgg cgsol cgdol vth vdss sfl sid}

    variable library [file dirname [file dirname [file normalize [info script]]]]
    variable tables [file join [file dirname $library] build gmid]
    variable cache
    array set cache {}
    variable copies
    array set copies {}

    # A row of plain decimal numbers. No leading zeros, which Tcl would read as an octal
    # integer and refuse when it holds an 8 or a 9.
    variable plainNumber {[-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?}
    variable plainRow "^${plainNumber}(?:,${plainNumber})*\$"
}

proc wake::gmid::name {device corner temp} {
    return ${device}_${corner}_${temp}C
}

proc wake::gmid::path {device corner temp} {
    variable tables
    return [file join $tables [name $device $corner $temp].csv]
}

proc wake::gmid::polarity {device} {
    switch -- $device {
        sg13_lv_nmos { return 1 }
        sg13_lv_pmos { return -1 }
    }
    error "no table for device $device"
}

proc wake::gmid::label {index finger} {
    return ${index}_$finger
}

# a device per length and finger width, each with a drain ammeter
proc wake::gmid::sweep_deck {device corner temp} {
    variable lengths
    variable fingerWidths
    variable drains
    variable gateStep
    variable gateTop
    variable opVars
    set sign [polarity $device]

    # Saves go one device a line and writes one length a file. With one save line and one
    # write line of about 30 000 characters each, ngspice wrote every operating-point vector
    # at its last value.
    set netlist [list ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" "vd d 0 0" "vg g 0 0"]
    set control [list "set wr_singlescale" "set wr_vecnames" "save v(g)"]
    set groups {}
    set lengthIndex 0
    foreach length $lengths {
        set fingerIndex 0
        set group {}
        foreach finger $fingerWidths {
            set tag [label $lengthIndex $fingerIndex]
            incr fingerIndex
            lappend netlist "xm$tag d$tag g 0 0 $device w=${finger}u l=${length}u ng=1"
            lappend netlist "vm$tag d d$tag 0"
            set saves [list i(vm$tag)]
            foreach var $opVars {
                lappend saves @n.xm$tag.n$device\[$var\]
            }
            lappend control "save [join $saves]"
            lappend group {*}$saves
        }
        lappend groups $group
        incr lengthIndex
    }

    # one step beyond each end, for the central difference of gm
    set start [format %.3f [expr {-$sign * $gateStep}]]
    set stop [format %.3f [expr {$sign * ($gateTop + $gateStep)}]]
    set step [format %.3f [expr {$sign * $gateStep}]]
    foreach drain $drains {
        set value [format %.3f [expr {$sign * $drain}]]
        lappend control "alter vd dc = $value" "dc vg $start $stop $step"
        set lengthIndex 0
        foreach group $groups {
            lappend control "wrdata sweep_${drain}_$lengthIndex [join $group]"
            incr lengthIndex
        }
    }
    return [list [join $netlist \n] [join $control \n]]
}

proc wake::gmid::read_sweep {file} {
    if {![file readable $file]} {
        error "sweep output $file is missing"
    }
    set in [open $file]
    set lines [split [string trim [read $in]] \n]
    close $in
    set names [lindex $lines 0]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "sweep output $file has a row of [llength $line] values under [llength $names] names"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "sweep output $file line $number holds $value, which is no finite number"
            }
        }
        if {[regexp -nocase {nan|inf} $line value]} {
            error "sweep output $file line $number holds $value, which is no finite number"
        }
        lappend rows $line
    }
    return [list $names $rows]
}

# sweep output to table
proc wake::gmid::convert {folder device corner temp csv} {
    variable lengths
    variable fingerWidths
    variable drains
    variable gateStep
    variable gateTop
    variable header
    variable opVars
    set sign [polarity $device]
    set points [expr {round($gateTop / $gateStep) + 1}]

    set out [open $csv.part w]
    puts $out "# generated by bin/wake tables (lib/wake/gmid.tcl) from ngspice sweeps: $device, section mos_$corner, $temp C, source and bulk at 0 V, magnitudes for pmos"
    puts $out [join $header ,]
    foreach drain $drains {
        set lengthIndex 0
        foreach length $lengths {
            lassign [read_sweep [file join $folder sweep_${drain}_$lengthIndex]] names rows
            if {[llength $rows] != $points + 2} {
                error "sweep at vds $drain has [llength $rows] points, not [expr {$points + 2}]"
            }
            set column [dict create]
            set index 0
            foreach name $names {
                dict set column $name $index
                incr index
            }
            set fingerIndex 0
            foreach finger $fingerWidths {
                set tag [label $lengthIndex $fingerIndex]
                incr fingerIndex
                set ammeter i(vm$tag)
                if {![dict exists $column $ammeter]} {
                    error "sweep at vds $drain has no column $ammeter"
                }
                set where [list [dict get $column $ammeter]]
                foreach var $opVars {
                    set key @n.xm$tag.n$device\[$var\]
                    if {![dict exists $column $key]} {
                        error "sweep at vds $drain has no column $key"
                    }
                    lappend where [dict get $column $key]
                }
                set block {}
                foreach row $rows {
                    set record [list [expr {$sign * [lindex $row 0]}]]
                    foreach position $where {
                        lappend record [lindex $row $position]
                    }
                    lappend block $record
                }
                set off [expr {$sign * [lindex $block 1 1]}]

                # model gm against the current's slope
                set slope [expr {$sign * ([lindex $block end 1] - [lindex $block end-2 1]) / (2.0 * $gateStep)}]
                set modelGm [lindex $block end-1 2]
                if {$slope <= 0 || abs($modelGm / $slope - 1) > 0.05} {
                    error "$device L $length um W $finger um at vds $drain V: gm $modelGm S against a slope of $slope S"
                }
                for {set k 1} {$k <= $points} {incr k} {
                    lassign [lindex $block $k] gate current gm gds intrinsic sourceOverlap drainOverlap vth vdsat flicker white
                    # the model's cgg leaves out both overlap capacitances
                    set cgg [expr {$intrinsic + $sourceOverlap + $drainOverlap}]
                    set nominal [expr {($k - 1) * $gateStep}]
                    if {abs($gate - $nominal) > 1e-6} {
                        error "sweep at vds $drain is off its gate grid ($gate V at $nominal V)"
                    }
                    set current [expr {$sign * $current}]
                    if {$current <= 0} {
                        error "$device L $length um W $finger um: drain current $current A at vgs $nominal V, vds $drain V is not positive"
                    }
                    # g_m2nd is half the second derivative of the drain current
                    set gm2 [expr {([lindex $block $k+1 2] - [lindex $block $k-1 2]) / (4.0 * $gateStep)}]
                    # the kit's flicker exponent (efo) is 1
                    set noise10k [expr {$flicker / 1e4 + $white}]
                    set noise100k [expr {$flicker / 1e5 + $white}]
                    set line [format "%s,%s,%s,%.3f,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g" \
                        $length $finger $drain $nominal [expr {$current / $finger}] [expr {$gm / $current}] \
                        [expr {$gds / $current}] [expr {$gm2 / $current}] [expr {$cgg / $finger}] \
                        [expr {$noise10k / $finger}] [expr {$noise100k / $finger}] \
                        $vdsat $vth [expr {$off / $finger}]]
                    if {[string match -nocase *n* $line]} {
                        error "$device L $length um W $finger um at vgs $nominal V, vds $drain V: a value is not finite ($line)"
                    }
                    puts $out $line
                }
            }
            incr lengthIndex
        }
    }
    close $out
    file rename -force $csv.part $csv
}

# one table
proc wake::gmid::make_table {device corner temp} {
    variable tables
    set folder [file join $tables runs [name $device $corner $temp]]
    lassign [sweep_deck $device $corner $temp] netlist control
    wake::ngspice::run $folder $netlist $control -title "gm/ID sweep of $device, mos_$corner, $temp C"
    convert $folder $device $corner $temp [path $device $corner $temp]
    foreach file [glob -nocomplain -directory $folder sweep_*] {
        file delete $file
    }
}

# every table, one child process of bin/wake each
proc wake::gmid::build {{workers 0}} {
    variable tables
    variable devices
    variable corners
    variable temperatures
    set wake [file join [file dirname [file dirname $tables]] bin wake]
    set jobs {}
    foreach device $devices {
        foreach corner $corners {
            foreach temp $temperatures {
                set folder [file join $tables jobs [name $device $corner $temp]]
                file delete -force $folder
                file mkdir $folder
                lappend jobs $folder [list [info nameofexecutable] $wake table $device $corner $temp]
            }
        }
    }
    set results [wake::ngspice::parallel $jobs $workers]
    set failures {}
    foreach {folder command} $jobs {
        lassign [dict get $results $folder] code output
        if {$code != 0} {
            lappend failures "[file tail $folder]: [string trim $output]"
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [expr {[llength $jobs] / 2}] tables failed\n[join $failures \n]"
    }
    return [expr {[llength $jobs] / 2}]
}

# read and check one table
proc wake::gmid::load {device corner temp} {
    variable cache
    variable header
    variable copies
    variable plainRow
    set file [path $device $corner $temp]
    if {[info exists cache($file)]} {
        return $cache($file)
    }
    if {[info exists copies($file)]} {
        set in [open $copies($file)]
        set table [read $in]
        close $in
        if {[catch {dict get $table file} copied] || $copied ne $file} {
            error "the checked copy $copies($file) of $file is damaged"
        }
        set cache($file) $table
        return $table
    }
    if {![file readable $file]} {
        error "no table for $device $corner $temp C ($file)"
    }
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![string match "# generated by *" [lindex $lines 0]]} {
        error "$file does not begin with the line that names its generator"
    }
    if {[lindex $lines 1] ne [join $header ,]} {
        error "$file has the header \"[lindex $lines 1]\", not the table's columns"
    }
    set width [llength $header]
    set rows [lrange $lines 2 end]

    # a table of plain numbers passes in one match, with no check of each field
    set plain [expr {[regexp -all -line $plainRow [join $rows \n]] == [llength $rows]}]
    set blocks [dict create]
    set number 2
    foreach line $rows {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "$file line $number has [llength $fields] fields, not $width"
        }
        if {!$plain} {
            if {[regexp -nocase {nan|inf} $line]} {
                error "$file line $number holds a value that is not finite"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "$file line $number holds \"$field\", which is no number"
                }
            }
        }
        dict lappend blocks [lrange $fields 0 2] [lrange $fields 3 end]
    }
    if {[dict size $blocks] == 0} {
        error "$file holds no rows"
    }

    set axes {}
    foreach position {0 1 2} {
        dict set axes $position [lsort -real -unique [lmap key [dict keys $blocks] {lindex $key $position}]]
    }
    set table [dict create file $file name "$device $corner $temp C" \
        lengths [dict get $axes 0] fingers [dict get $axes 1] drains [dict get $axes 2]]
    set gates {}
    set data [dict create]
    foreach length [dict get $axes 0] {
        foreach finger [dict get $axes 1] {
            foreach drain [dict get $axes 2] {
                set key [list $length $finger $drain]
                if {![dict exists $blocks $key]} {
                    error "$file has no rows for length $length um, finger width $finger um, vds $drain V"
                }
                set rows [lsort -real -index 0 [dict get $blocks $key]]
                set column [lmap row $rows {lindex $row 0}]
                if {$gates eq ""} {
                    set gates $column
                    if {[llength [lsort -real -unique $gates]] != [llength $gates]} {
                        error "$file repeats a gate voltage at length $length um, finger width $finger um, vds $drain V"
                    }
                } elseif {$column ne $gates} {
                    error "$file has [llength $column] gate voltages at length $length um, finger width $finger um, vds $drain V, not the [llength $gates] of the first block"
                }
                dict set data $key $rows
            }
        }
    }
    if {[llength $gates] < 2} {
        error "$file has fewer than two gate voltages per block"
    }
    dict set table gates $gates
    dict set table blocks $data
    set cache($file) $table
    return $table
}

proc wake::gmid::forget {} {
    variable cache
    variable copies
    array unset cache
    array unset copies
}

# Tables read and checked by child processes, several at once, each into a folder of its own.
# Each name maps to the load's error or to the sizes of the table's grid, and the copy of a
# table that loaded stands in for its file until forget.
proc wake::gmid::preload {folder names {workers 0}} {
    variable library
    variable tables
    variable copies
    file mkdir $folder
    set script [file join $folder load.tcl]
    set out [open $script w]
    puts $out {lappend auto_path [lindex $argv 0]
package require wake
lassign [lrange $argv 1 end] wake::gmid::tables device corner temp
if {[catch {wake::gmid::load $device $corner $temp} table]} {
    set outcome [list 1 $table]
} else {
    set out [open table.part w]
    puts -nonewline $out $table
    close $out
    file rename -force table.part table
    set outcome [list 0 [lmap key {lengths fingers drains gates} {llength [dict get $table $key]}]]
}
set out [open outcome.part w]
puts $out $outcome
close $out
file rename -force outcome.part outcome}
    close $out

    set jobs {}
    foreach name $names {
        set job [file join $folder [name {*}$name]]
        file delete -force $job
        file mkdir $job
        lappend jobs $job [list [info nameofexecutable] $script $library $tables {*}$name]
    }
    set results [wake::ngspice::parallel $jobs $workers]
    set outcomes {}
    foreach name $names {job command} $jobs {
        lassign [dict get $results $job] code output
        set outcome ""
        if {$code == 0 && [file readable [file join $job outcome]]} {
            set in [open [file join $job outcome]]
            set outcome [string trim [read $in]]
            close $in
        }
        if {![string is list $outcome] || [llength $outcome] != 2 || [lindex $outcome 0] ni {0 1}} {
            set outcome [list 1 "the child that loads [name {*}$name] left no outcome, exit code $code: [string trim $output]"]
        }
        if {[lindex $outcome 0] == 0} {
            set copies([path {*}$name]) [file join $job table]
        }
        dict set outcomes $name $outcome
    }
    return $outcomes
}

# neighbours of x in a grid, and the fraction between them
proc wake::gmid::bracket {grid x what unit table {scale linear}} {
    set least [lindex $grid 0]
    set greatest [lindex $grid end]
    if {$x < $least - 1e-12} {
        error "$what $x $unit is below the least $what of the table, $least $unit ($table)"
    }
    if {$x > $greatest + 1e-12} {
        error "$what $x $unit is above the greatest $what of the table, $greatest $unit ($table)"
    }
    set count [llength $grid]
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $grid $i]
        set high [lindex $grid $i+1]
        if {$x <= $high + 1e-12} {
            if {abs($x - $low) < 1e-12} {
                return [list $i $i 0.0]
            }
            if {abs($x - $high) < 1e-12} {
                return [list [expr {$i + 1}] [expr {$i + 1}] 0.0]
            }
            if {$scale eq "log"} {
                set fraction [expr {log(double($x) / $low) / log(double($high) / $low)}]
            } else {
                set fraction [expr {($x - $low) / double($high - $low)}]
            }
            return [list $i [expr {$i + 1}] $fraction]
        }
    }
    return [list [expr {$count - 1}] [expr {$count - 1}] 0.0]
}

proc wake::gmid::mix {low high fraction key scale} {
    variable logKeys
    if {$fraction == 0.0} {
        return $low
    }
    if {$scale eq "log" && $key in $logKeys && $low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

proc wake::gmid::blend {lowRecord highRecord fraction {scale log}} {
    variable keys
    set result {}
    foreach key [lrange $keys 3 end] low $lowRecord high $highRecord {
        lappend result [mix $low $high $fraction $key $scale]
    }
    return $result
}

# index of the first greatest value
proc wake::gmid::greatest {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# a block at a gate voltage, or on the falling side of gm/ID
proc wake::gmid::at_point {table key mode target} {
    set rows [dict get $table blocks $key]
    if {$mode eq "vgs"} {
        lassign [bracket [dict get $table gates] $target "gate voltage" V [dict get $table name]] low high fraction
        return [blend [lindex $rows $low] [lindex $rows $high] $fraction]
    }
    lassign $key length finger drain
    set where "[dict get $table name], length $length um, finger width $finger um, vds $drain V"
    set ratios [lmap row $rows {lindex $row 2}]
    set peak [greatest $ratios]
    set top [lindex $ratios $peak]
    set bottom [lindex $ratios end]
    if {$target > $top} {
        error "gm/ID $target 1/V is above the greatest gm/ID of the block, $top 1/V ($where)"
    }
    if {$target < $bottom} {
        error "gm/ID $target 1/V is below the least gm/ID of the block, $bottom 1/V at the greatest gate voltage ($where)"
    }
    set count [llength $ratios]
    for {set i $peak} {$i < $count - 1} {incr i} {
        set upper [lindex $ratios $i]
        set lower [lindex $ratios $i+1]
        if {$target <= $upper && $target >= $lower} {
            set fraction [expr {$upper == $lower ? 0.0 : ($upper - $target) / double($upper - $lower)}]
            set record [blend [lindex $rows $i] [lindex $rows $i+1] $fraction]
            return [lreplace $record 2 2 $target]
        }
    }
    error "gm/ID $target 1/V has no crossing in the block ($where)"
}

# whole device of total width W and ng fingers, voltages as magnitudes
proc wake::gmid::lookup {device corner temp args} {
    variable keys
    set options [dict create -length "" -width "" -fingers 1 -vds ""]
    foreach {option value} $args {
        if {$option ni {-length -width -fingers -vds -vgs -gmid}} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    foreach option {-length -width -vds} {
        set value [dict get $options $option]
        if {![string is double -strict $value] || $value <= 0} {
            error "$option must be a positive number, not \"$value\""
        }
    }
    set fingers [dict get $options -fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "-fingers must be a positive integer, not \"$fingers\""
    }
    if {[dict exists $options -vgs] == [dict exists $options -gmid]} {
        error "give exactly one of -vgs and -gmid"
    }
    if {[dict exists $options -vgs]} {
        set mode vgs
        set target [dict get $options -vgs]
    } else {
        set mode gmid
        set target [dict get $options -gmid]
    }
    if {![string is double -strict $target]} {
        error "-$mode must be a number, not \"$target\""
    }

    set table [load $device $corner $temp]
    set name [dict get $table name]
    set width [dict get $options -width]
    set finger [expr {$width / double($fingers)}]
    set lengthGrid [dict get $table lengths]
    set fingerGrid [dict get $table fingers]
    set drainGrid [dict get $table drains]
    lassign [bracket $lengthGrid [dict get $options -length] length um $name log] \
        lengthLow lengthHigh lengthFraction
    lassign [bracket $fingerGrid $finger "finger width" um $name log] fingerLow fingerHigh fingerFraction
    lassign [bracket $drainGrid [dict get $options -vds] vds V $name] drainLow drainHigh drainFraction

    # linear along vds, where the triode current is far from geometric
    set byLength {}
    foreach lengthIndex [list $lengthLow $lengthHigh] {
        set byFinger {}
        foreach fingerIndex [list $fingerLow $fingerHigh] {
            set byDrain {}
            foreach drainIndex [list $drainLow $drainHigh] {
                set key [list [lindex $lengthGrid $lengthIndex] [lindex $fingerGrid $fingerIndex] \
                    [lindex $drainGrid $drainIndex]]
                lappend byDrain [at_point $table $key $mode $target]
            }
            lappend byFinger [blend {*}$byDrain $drainFraction linear]
        }
        lappend byLength [blend {*}$byFinger $fingerFraction]
    }
    set record [blend {*}$byLength $lengthFraction]

    set result [dict create]
    foreach key [lrange $keys 3 end] value $record {
        dict set result $key $value
    }
    set current [expr {[dict get $result id] * $width}]
    dict set result id $current
    dict set result gm [expr {[dict get $result gm_id] * $current}]
    dict set result gds [expr {[dict get $result gds_id] * $current}]
    dict set result gm2 [expr {[dict get $result gm2_id] * $current}]
    foreach key {cgg noise_10k noise_100k ioff} {
        dict set result $key [expr {[dict get $result $key] * $width}]
    }
    return $result
}
