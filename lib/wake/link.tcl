namespace eval wake::link {
    variable lightSpeed 299792458.0
    variable pi [expr {acos(-1)}]
}

proc wake::link::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real]
            || abs($real) > 1e300} {
        error "$what is not a number: $value"
    }
    return $real
}

proc wake::link::positive {value what} {
    set real [number $value $what]
    if {$real <= 0} {
        error "$what must be positive: $value"
    }
    return $real
}

# Here g_m2nd is the Taylor coefficient, half of d2ID/dVGS2, and the amplitude is the rms
# gate voltage, so a device's DC drain current rises by g_m2nd * Vrms^2 (g_m2nd * Vpeak^2 / 2).
proc wake::link::square_law {load devices} {
    set load [positive $load "load impedance"]
    if {[llength $devices] == 0} {
        error "square law needs at least one device"
    }
    set current 0.0
    foreach device $devices {
        if {[llength $device] != 2} {
            error "a device is a pair of g_m2nd and rms gate amplitude: $device"
        }
        lassign $device gm2 amplitude
        set gm2 [number $gm2 "g_m2nd"]
        set amplitude [number $amplitude "gate amplitude"]
        if {$amplitude < 0} {
            error "gate amplitude must not be negative: $amplitude"
        }
        set current [expr {$current + $gm2 * $amplitude ** 2}]
    }
    return [expr {$load * $current}]
}

proc wake::link::responsivity {load devices power} {
    return [expr {[square_law $load $devices] / [positive $power "available power"]}]
}

# rms voltage on each half of a matched differential termination
proc wake::link::matched_amplitude {power resistance} {
    set power [positive $power "available power"]
    set resistance [positive $resistance "termination resistance"]
    return [expr {sqrt($power / 2 * $resistance)}]
}

proc wake::link::dbm {watts} {
    return [expr {10 * log10([positive $watts "power"] / 1e-3)}]
}

proc wake::link::sensitivity {nep bandwidth snr} {
    set nep [positive $nep "NEP"]
    set bandwidth [positive $bandwidth "bandwidth"]
    set snr [number $snr "minimum SNR"]
    return [expr {[dbm $nep] + 10 * log10(sqrt($bandwidth)) + $snr}]
}

proc wake::link::path_loss {distance frequency} {
    variable lightSpeed
    variable pi
    set distance [positive $distance "distance"]
    set frequency [positive $frequency "frequency"]
    return [expr {20 * log10(4 * $pi * $distance * $frequency / $lightSpeed)}]
}

proc wake::link::transmit_power {sensitivity loss transmitGain receiveGain} {
    set sensitivity [number $sensitivity "sensitivity"]
    set loss [number $loss "path loss"]
    set transmitGain [number $transmitGain "transmit antenna gain"]
    set receiveGain [number $receiveGain "receive antenna gain"]
    return [expr {$sensitivity + $loss - $transmitGain - $receiveGain}]
}

proc wake::link::corner {resistance capacitance} {
    variable pi
    set resistance [positive $resistance "resistance"]
    set capacitance [positive $capacitance "capacitance"]
    return [expr {1 / (2 * $pi * $resistance * $capacitance)}]
}

# offset loop: each transfer corrects the fraction k of the error at det
proc wake::link::transfer_fraction {loopGain transfer integrating} {
    set loopGain [positive $loopGain "loop gain"]
    set transfer [positive $transfer "transfer capacitance"]
    set integrating [positive $integrating "integrating capacitance"]
    return [expr {$loopGain * $transfer / $integrating}]
}

proc wake::link::fraction {k} {
    set k [positive $k "transfer fraction"]
    if {$k >= 2} {
        error "transfer fraction $k is 2 or more, where the sampled loop is unstable"
    }
    return $k
}

# continuous approximation, valid while k is small
proc wake::link::loop_corner {k clock {divide 32}} {
    variable pi
    set k [fraction $k]
    set clock [positive $clock "clock frequency"]
    set divide [positive $divide "transfer divide ratio"]
    return [expr {$k * $clock / (2 * $pi * $divide)}]
}

# -3 dB point of the sampled high-pass (1 - 1/z) / (1 - (1 - k)/z)
proc wake::link::loop_corner_sampled {k clock {divide 32}} {
    variable pi
    set k [fraction $k]
    set clock [positive $clock "clock frequency"]
    set divide [positive $divide "transfer divide ratio"]
    set pole [expr {1 - $k}]
    set cosine [expr {(3 - $pole ** 2) / (4 - 2 * $pole)}]
    return [expr {acos($cosine) * $clock / $divide / (2 * $pi)}]
}

# Power average over [low, high] of a density given at increasing frequencies. The square of
# the density is taken as a power law between neighbouring points, which is exact for flat
# and 1/f spectra.
proc wake::link::power_average {frequencies densities low high} {
    set low [positive $low "band edge"]
    set high [positive $high "band edge"]
    if {$high <= $low} {
        error "band edge $high is not above $low"
    }
    if {[llength $frequencies] != [llength $densities]} {
        error "[llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {[llength $frequencies] < 2} {
        error "a band average needs at least two points"
    }
    set points {}
    set previous 0
    foreach frequency $frequencies density $densities {
        set frequency [positive $frequency "frequency"]
        set density [number $density "density"]
        if {$density < 0} {
            error "density is negative at $frequency Hz: $density"
        }
        if {$frequency <= $previous} {
            error "frequencies do not increase at $frequency Hz"
        }
        set previous $frequency
        lappend points $frequency [expr {$density ** 2}]
    }
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$first > $low * (1 + 1e-9) || $last < $high * (1 - 1e-9)} {
        error "data from $first Hz to $last Hz do not cover $low Hz to $high Hz"
    }

    set integral 0.0
    foreach {f1 p1} [lrange $points 0 end-2] {f2 p2} [lrange $points 2 end] {
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        if {$b <= $a} continue
        if {$p1 <= 0 || $p2 <= 0} {
            # linear where the power law is undefined
            set slope [expr {($p2 - $p1) / ($f2 - $f1)}]
            set pa [expr {$p1 + $slope * ($a - $f1)}]
            set pb [expr {$p1 + $slope * ($b - $f1)}]
            set integral [expr {$integral + ($pa + $pb) / 2 * ($b - $a)}]
            continue
        }
        set exponent [expr {log($p2 / $p1) / log($f2 / $f1)}]
        set pa [expr {$p1 * ($a / $f1) ** $exponent}]
        if {abs($exponent + 1) < 1e-9} {
            set integral [expr {$integral + $pa * $a * log($b / $a)}]
        } else {
            set integral [expr {$integral + $pa * $a * (($b / $a) ** ($exponent + 1) - 1) / ($exponent + 1)}]
        }
    }
    return [expr {sqrt($integral / ($high - $low))}]
}

# log-log between the neighbours of a frequency inside the data
proc wake::link::density_at {frequencies densities frequency} {
    set frequency [positive $frequency "frequency"]
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {$frequency < $f1 * (1 - 1e-9) || $frequency > $f2 * (1 + 1e-9)} continue
        if {$d1 <= 0 || $d2 <= 0} {
            return [expr {$d1 + ($d2 - $d1) * ($frequency - $f1) / double($f2 - $f1)}]
        }
        return [expr {$d1 * (double($d2) / $d1) ** (log(double($frequency) / $f1) / log(double($f2) / $f1))}]
    }
    error "$frequency Hz lies outside the data"
}
