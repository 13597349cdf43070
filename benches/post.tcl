#!/usr/bin/env tclsh
# Post script of the rx bench. It reads the bench's run folder (SIGNOFF_DIR, or the first
# argument) and prints the band-averaged NEP, the sensitivity, the chain's band limit, the noise
# referred to det with the step against it, and the responsivity against the sizing's
# prediction for SIGNOFF_CORNER (from design/sizing.csv, or the second argument).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake

namespace eval post {
    variable low 10e3
    variable high 200e3
    variable bandwidth 200e3
    variable snr 11
    variable reference 10e3
    variable floor 1e3
    variable power 100e-9
    variable nullLimit 0.1
}

proc post::read_file {folder name} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "no $name in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc post::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "expected one line '$name = number' in run.log, found [expr {[llength $values] / 2}]"
    }
    return [wake::link::number [lindex $values 1] $name]
}

# wrdata columns: frequency, then the real part and, for a complex vector, the imaginary part
proc post::columns {folder name count} {
    set rows {}
    set number 0
    foreach line [split [read_file $folder $name] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$name line $number has [llength $fields] fields, not $count"
        }
        set row {}
        foreach field $fields {
            lappend row [wake::link::number $field "$name line $number field"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$name holds [llength $rows] rows"
    }
    return $rows
}

# first frequency above the reference where the gain falls 3 dB below its value there,
# log-log between the two rows around the crossing
proc post::band_limit {frequencies magnitudes} {
    variable reference
    set threshold [expr {[wake::link::density_at $frequencies $magnitudes $reference] / sqrt(2)}]
    set previousFrequency $reference
    set previousMagnitude [expr {$threshold * sqrt(2)}]
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency <= $reference * (1 + 1e-9)} continue
        if {$magnitude < $threshold} {
            set fraction [expr {log($threshold / $previousMagnitude) / log($magnitude / $previousMagnitude)}]
            return [expr {$previousFrequency * ($frequency / $previousFrequency) ** $fraction}]
        }
        set previousFrequency $frequency
        set previousMagnitude $magnitude
    }
    error "gain stays within 3 dB of its value at [expr {double($reference)}] Hz up to [lindex $frequencies end] Hz,\
        the end of the sweep"
}

proc post::evaluate {folder sizing corner} {
    variable low
    variable high
    variable bandwidth
    variable snr
    variable reference
    variable floor
    variable power
    variable nullLimit

    set log [read_file $folder run.log]
    set responsivity [figure $log responsivity_vpw]
    if {$responsivity <= 0} {
        error "responsivity is $responsivity V/W, but a carrier must raise v(ref) - v(det)"
    }
    if {![dict exists $wake::sizer::corners $corner]} {
        error "SIGNOFF_CORNER $corner is no corner of the sizing"
    }
    set predicted [dict get [wake::sizer::read_csv $sizing] $corner responsivity_vpw]
    if {$predicted <= 0} {
        error "the sizing predicts $predicted V/W at $corner, which is no responsivity"
    }

    # gain and noise count only at a nulled output
    set null [figure $log null_mv]
    if {abs($null) > $nullLimit} {
        error "outp - outn is $null mV at the operating point, more than the null's $nullLimit mV"
    }

    set gains [columns $folder rx_gain.dat 3]
    set noises [columns $folder rx_noise.dat 2]
    if {[llength $gains] != [llength $noises]} {
        error "rx_gain.dat has [llength $gains] rows and rx_noise.dat [llength $noises]"
    }
    set frequencies {}
    set magnitudes {}
    set reals {}
    set referred {}
    set densities {}
    foreach gain $gains noise $noises {
        lassign $gain frequency real imaginary
        lassign $noise noiseFrequency density
        if {abs($noiseFrequency - $frequency) > 1e-6 * $frequency} {
            error "gain at $frequency Hz sits beside noise at $noiseFrequency Hz"
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error "gain is zero at $frequency Hz"
        }
        if {$density < 0} {
            error "noise density is negative at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
        lappend reals $real
        lappend referred [expr {$density / $magnitude}]
        lappend densities [expr {$density / ($magnitude * $responsivity)}]
    }

    set nep [wake::link::power_average $frequencies $densities $low $high]

    # band and noise of the chain
    set real [wake::link::density_at $frequencies $reals $reference]
    if {$real <= 0} {
        error "gain from det - ref to outp - outn has the real part $real at [expr {double($reference)}] Hz,\
            where it must be positive"
    }
    set band [band_limit $frequencies $magnitudes]
    set sigma [expr {[wake::link::power_average $frequencies $referred $floor $band] * sqrt($band - $floor)}]
    set step [expr {$responsivity * $power}]

    return [dict create \
        nep_pw [expr {$nep * 1e12}] \
        nep_10k_pw [expr {[wake::link::density_at $frequencies $densities $low] * 1e12}] \
        nep_200k_pw [expr {[wake::link::density_at $frequencies $densities $high] * 1e12}] \
        sensitivity_dbm [wake::link::sensitivity $nep $bandwidth $snr] \
        responsivity_error_pct [expr {100 * ($responsivity / $predicted - 1)}] \
        band_khz [expr {$band / 1e3}] \
        sigma_uv [expr {$sigma * 1e6}] \
        step_uv [expr {$step * 1e6}] \
        s_sigma [expr {$step / $sigma}]]
}

if {[llength $argv] > 2} {
    puts stderr "usage: post.tcl ?FOLDER? ?SIZING?"
    exit 2
}
if {[llength $argv] >= 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "post.tcl: no folder given and SIGNOFF_DIR is not set"
    exit 2
}
if {[llength $argv] == 2} {
    set sizing [lindex $argv 1]
} else {
    set sizing [file join $root design sizing.csv]
}
if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
    puts stderr "post.tcl: SIGNOFF_CORNER is not set"
    exit 2
}
if {[catch {post::evaluate $folder $sizing $env(SIGNOFF_CORNER)} figures]} {
    puts stderr "post.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
