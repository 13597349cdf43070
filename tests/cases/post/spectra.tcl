# run folders in the rx bench's format, for the post script's tests

# shape flat: density 1e-7 V/rtHz; shape flicker: 1e-7 V/rtHz at 10 kHz, falling as 1/sqrt(f)
proc spectrum_folder {folder args} {
    set options {
        responsivity 2000 shape flat gainReal 1.0 gainImaginary 0.0 points 96 low 10e3 high 200e3
        runLog {} gainLines {} noiseLines {}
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
    }
    set gain {}
    set noise {}
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$low + ($high - $low) * $index / ($points - 1)}]
        switch -- $shape {
            flat { set density 1e-7 }
            flicker { set density [expr {1e-7 * sqrt(10e3 / $frequency)}] }
            default { error "no spectrum shape $shape" }
        }
        lappend gain [format " %.10e  %.10e  %.10e " $frequency $gainReal $gainImaginary]
        lappend noise [format " %.10e  %.10e " $frequency $density]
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
