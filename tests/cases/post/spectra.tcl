# run folders in the rx bench's format, for the post script's tests

# Rows at log-spaced frequencies from low to high, 50 a decade by default as in the bench.
# The gain is the constant gainReal + j gainImaginary times the response, a command prefix that
# maps a frequency to a complex factor {real imaginary}, one pole at 500 kHz by default. The
# output noise is the shape times the response's magnitude, so that the noise referred to det
# is the shape over the constant gain at every frequency.
# shape flat: density 1e-7 V/rtHz; shape flicker: 1e-7 V/rtHz at 10 kHz, falling as 1/sqrt(f)
proc spectrum_folder {folder args} {
    set options {
        responsivity 2000 shape flat gainReal 1.0 gainImaginary 0.0 response {poles 500e3 1}
        points 201 low 1e3 high 10e6 runLog {} gainLines {} noiseLines {}
    }
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            error "no option $option"
        }
        dict set options $key $value
    }
    dict with options {}
    file delete -force $folder
    file mkdir $folder

    if {$runLog eq ""} {
        set runLog "vd1 = 3.0e-04\nresponsivity_vpw = $responsivity\nresponsivity_off_vpw = 1e-06\n"
        append runLog "null_mv = 2e-06\nchain_gain_db = 71.1\n"
    }
    set gain {}
    set noise {}
    for {set index 0} {$index < $points} {incr index} {
        if {$index == $points - 1} {
            set frequency $high
        } else {
            set frequency [expr {$low * (double($high) / $low) ** (double($index) / ($points - 1))}]
        }
        switch -- $shape {
            flat { set density 1e-7 }
            flicker { set density [expr {1e-7 * sqrt(10e3 / $frequency)}] }
            default { error "no spectrum shape $shape" }
        }
        lassign [{*}$response $frequency] real imaginary
        lappend gain [format " %.10e  %.10e  %.10e " $frequency \
            [expr {$gainReal * $real - $gainImaginary * $imaginary}] \
            [expr {$gainReal * $imaginary + $gainImaginary * $real}]]
        lappend noise [format " %.10e  %.10e " $frequency [expr {$density * hypot($real, $imaginary)}]]
    }
    if {$gainLines ne ""} { set gain $gainLines }
    if {$noiseLines ne ""} { set noise $noiseLines }

    foreach {name text} [list run.log $runLog rx_gain.dat [join $gain \n]\n rx_noise.dat [join $noise \n]\n] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# count equal real poles at a frequency, normalised to 1 at DC
proc poles {pole count frequency} {
    set real 1.0
    set imaginary 0.0
    set x [expr {double($frequency) / $pole}]
    for {set index 0} {$index < $count} {incr index} {
        set denominator [expr {1 + $x ** 2}]
        lassign [list [expr {($real + $imaginary * $x) / $denominator}] \
            [expr {($imaginary - $real * $x) / $denominator}]] real imaginary
    }
    return [list $real $imaginary]
}
