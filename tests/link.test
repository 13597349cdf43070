package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require wake
source [file join $root tests cases post spectra.tcl]
source [file join $root tests cases benches.tcl]
set work [file join $root build link_tests]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

proc rounded {value decimals} {
    set scale [expr {10.0 ** $decimals}]
    return [expr {round($value * $scale) / $scale}]
}

# the papers' printed figures
proc read_papers {file} {
    set cases {}
    set channel [open $file]
    set header ""
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {$header eq ""} {
            set header $line
            continue
        }
        lassign [split $line ,] name source inputs printed decimals
        dict set cases $name [dict create source $source inputs $inputs printed $printed decimals $decimals]
    }
    close $channel
    return $cases
}
set papers [read_papers [file join $root tests fixtures papers.csv]]

proc paper {name} {
    return [dict get $::papers $name]
}

test link-paper-sensitivity {-12.7 dBm from 95.9 pW/rtHz, 2 GHz and 11 dB} -body {
    set case [paper sensitivity]
    set inputs [dict get $case inputs]
    set value [wake::link::sensitivity [dict get $inputs nep_w_per_rthz] \
        [dict get $inputs bandwidth_hz] [dict get $inputs snr_db]]
    expr {[rounded $value [dict get $case decimals]] == [dict get $case printed]}
} -result 1

test link-paper-path-loss {41.4 dB over 0.02 m at 140 GHz} -body {
    set case [paper path_loss]
    set inputs [dict get $case inputs]
    set value [wake::link::path_loss [dict get $inputs distance_m] [dict get $inputs frequency_hz]]
    expr {[rounded $value [dict get $case decimals]] == [dict get $case printed]}
} -result 1

test link-paper-transmit-power {-13.3 dBm with 21 dBi antennas, from the two results above} -body {
    set sensitivityInputs [dict get [paper sensitivity] inputs]
    set lossInputs [dict get [paper path_loss] inputs]
    set case [paper transmit_power]
    set inputs [dict get $case inputs]
    set value [wake::link::transmit_power \
        [wake::link::sensitivity [dict get $sensitivityInputs nep_w_per_rthz] \
            [dict get $sensitivityInputs bandwidth_hz] [dict get $sensitivityInputs snr_db]] \
        [wake::link::path_loss [dict get $lossInputs distance_m] [dict get $lossInputs frequency_hz]] \
        [dict get $inputs transmit_gain_dbi] [dict get $inputs receive_gain_dbi]]
    expr {[rounded $value [dict get $case decimals]] == [dict get $case printed]}
} -result 1

test link-paper-loop-corner {about 430 kHz from 74 kOhm and 5 pF} -body {
    set case [paper loop_corner]
    set inputs [dict get $case inputs]
    set value [wake::link::corner [dict get $inputs resistance_ohm] [dict get $inputs capacitance_f]]
    expr {[rounded $value [dict get $case decimals]] == [dict get $case printed]}
} -result 1

# a case just past each input limit
foreach {name script message} {
    distance-zero {wake::link::path_loss 0 140e9} {distance must be positive: 0}
    distance-negative {wake::link::path_loss -0.02 140e9} {distance must be positive: -0.02}
    frequency-zero {wake::link::path_loss 0.02 0} {frequency must be positive: 0}
    distance-text {wake::link::path_loss 2cm 140e9} {distance is not a number: 2cm}
    bandwidth-zero {wake::link::sensitivity 95.9e-12 0 11} {bandwidth must be positive: 0}
    bandwidth-negative {wake::link::sensitivity 95.9e-12 -2e9 11} {bandwidth must be positive: -2e9}
    nep-zero {wake::link::sensitivity 0 2e9 11} {NEP must be positive: 0}
    snr-text {wake::link::sensitivity 95.9e-12 2e9 high} {minimum SNR is not a number: high}
    snr-nan {wake::link::sensitivity 95.9e-12 2e9 NaN} {minimum SNR is not a number: NaN}
    gain-empty {wake::link::transmit_power -12.7 41.4 {} 21} {transmit antenna gain is not a number: }
    resistance-zero {wake::link::corner 0 5e-12} {resistance must be positive: 0}
    resistance-negative {wake::link::corner -74e3 5e-12} {resistance must be positive: -74e3}
    capacitance-zero {wake::link::corner 74e3 0} {capacitance must be positive: 0}
    capacitance-text {wake::link::corner 74e3 5p} {capacitance is not a number: 5p}
    capacitance-infinite {wake::link::corner 74e3 Inf} {capacitance is not a number: Inf}
    fraction-two {wake::link::loop_corner 2 800e3} {transfer fraction 2.0 is 2 or more, where the sampled loop is unstable}
    fraction-zero {wake::link::loop_corner_sampled 0 800e3} {transfer fraction must be positive: 0}
    load-zero {wake::link::square_law 0 {{1e-3 1e-3}}} {load impedance must be positive: 0}
    amplitude-negative {wake::link::square_law 30e3 {{1e-3 -1e-3}}} {gate amplitude must not be negative: -0.001}
    devices-none {wake::link::square_law 30e3 {}} {square law needs at least one device}
    device-short {wake::link::square_law 30e3 {1e-3}} {a device is a pair of g_m2nd and rms gate amplitude: 1e-3}
    power-zero {wake::link::responsivity 30e3 {{1e-3 1e-3}} 0} {available power must be positive: 0}
} {
    test link-limit-$name "error past the input limit: $script" -body $script \
        -returnCodes error -result $message
}

# the values just inside those limits
test link-limit-inside {smallest positive inputs and a fraction just under 2 are taken} -body {
    list [expr {[wake::link::path_loss 1e-9 1] < -300}] \
        [expr {[wake::link::corner 1e-9 1e-12] > 1e20}] \
        [expr {[wake::link::loop_corner_sampled 1.999 800e3] < 800e3 / 32 / 2}] \
        [wake::link::square_law 30e3 {{1e-3 0}}]
} -result {1 1 1 0.0}

# square law: an exponential device, i = I exp(v / (n UT)), has g_m2nd = I / (2 (n UT)^2), and the
# pair's current rises by the fraction sum(Vpeak^2) / (8 (n UT)^2), about 1.1e-3 at -40 dBm
test link-square-law-weak-inversion {fractional rise of a weak-inversion pair at -40 dBm} -body {
    set slope [expr {1.3 * 0.025852}]
    set current 5e-6
    set gm2 [expr {$current / (2 * $slope ** 2)}]
    set amplitude [wake::link::matched_amplitude 100e-9 50]
    set rise [wake::link::square_law 1.0 [list [list $gm2 $amplitude] [list $gm2 $amplitude]]]
    set handFraction [expr {2 * (sqrt(2) * $amplitude) ** 2 / (8 * $slope ** 2)}]
    list [format %.2e [expr {$rise / (2 * $current)}]] [close_to [expr {$rise / (2 * $current)}] $handFraction 1e-9]
} -result {1.11e-03 1}

test link-square-law-signal-level {2.24 mV peak a gate and 1.0e-5 V^2 summed at -40 dBm} -body {
    set amplitude [wake::link::matched_amplitude 100e-9 50]
    list [format %.3g [expr {sqrt(2) * $amplitude * 1e3}]] [format %.2g [expr {2 * 2 * $amplitude ** 2}]]
} -result {2.24 1e-05}

test link-square-law-load {output scales with the load and sums over the devices} -body {
    set one [wake::link::square_law 30e3 {{2e-3 1e-3}}]
    set two [wake::link::square_law 15e3 {{2e-3 1e-3} {2e-3 1e-3}}]
    list [format %.4g $one] [format %.4g $two]
} -result {6e-05 6e-05}

test link-responsivity-hand {30 kOhm, 2.4 mA/V^2 a device, matched 50 Ohm halves} -body {
    # R = Z_L * 2 * g_m2nd * (P R_t / 2) / P = Z_L g_m2nd R_t
    set amplitude [wake::link::matched_amplitude 100e-9 50]
    format %.1f [wake::link::responsivity 30e3 [list [list 2.4e-3 $amplitude] [list 2.4e-3 $amplitude]] 100e-9]
} -result 3600.0

# offset loop, C_s = 7 fF and C_int = 5 pF at a loop gain of 200 (Wake-up front end architecture, section Integrator)
test link-loop-example {k of 0.28 and a corner of 1.1 kHz at 800 kHz} -body {
    set k [wake::link::transfer_fraction 200 7e-15 5e-12]
    list [format %.2f $k] [format %.1f [expr {[wake::link::loop_corner $k 800e3] / 1e3}]]
} -result {0.28 1.1}

test link-loop-sampled-hand {sampled corner at k = 0.28 against the hand solution} -body {
    # |H|^2 = 1/2 gives cos(w) = (3 - a^2) / (4 - 2a) with a = 1 - k, w at 25 kHz sampling
    set pole 0.72
    set hand [expr {acos((3 - $pole ** 2) / (4 - 2 * $pole)) * 25e3 / (2 * $pi)}]
    list [format %.0f $hand] [close_to [wake::link::loop_corner_sampled 0.28 800e3] $hand 1e-9]
} -result {987 1}

test link-loop-forms-agree {the sampled and continuous corners within 1 % at small k} -body {
    close_to [wake::link::loop_corner_sampled 0.01 800e3] [wake::link::loop_corner 0.01 800e3] 0.01
} -result 1

# power average, exact for power laws between points
proc linear_grid {low high points} {
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {$low + ($high - $low) * $index / ($points - 1)}]
    }
    return $grid
}

test link-average-flat {flat density averages to itself} -body {
    set grid [linear_grid 10e3 200e3 96]
    close_to [wake::link::power_average $grid [lrepeat 96 3e-11] 10e3 200e3] 3e-11 1e-12
} -result 1

test link-average-flicker {1/f power against sqrt(K ln(20) / 190 kHz)} -body {
    set grid [linear_grid 10e3 200e3 96]
    set densities [lmap frequency $grid {expr {sqrt(1e-16 / $frequency)}}]
    close_to [wake::link::power_average $grid $densities 10e3 200e3] \
        [expr {sqrt(1e-16 * log(20) / 190e3)}] 1e-9
} -result 1

test link-average-mixed {flicker plus white on a coarse grid, within 0.1 %} -body {
    set grid [linear_grid 10e3 200e3 20]
    set densities [lmap frequency $grid {expr {sqrt(1e-16 / $frequency + 1e-21)}}]
    close_to [wake::link::power_average $grid $densities 10e3 200e3] \
        [expr {sqrt((1e-16 * log(20) + 1e-21 * 190e3) / 190e3)}] 1e-3
} -result 1

test link-average-inner-band {a band inside the data is cut at its edges} -body {
    set grid [linear_grid 1e3 1e6 200]
    set densities [lmap frequency $grid {expr {sqrt(1e-16 / $frequency)}}]
    close_to [wake::link::power_average $grid $densities 10e3 200e3] \
        [expr {sqrt(1e-16 * log(20) / 190e3)}] 1e-9
} -result 1

test link-average-order {a density that rises or falls gives the same average} -body {
    set grid [linear_grid 10e3 200e3 96]
    set rising [lmap frequency $grid {expr {$frequency * 1e-15}}]
    set falling [lreverse $rising]
    close_to [wake::link::power_average $grid $rising 10e3 200e3] \
        [wake::link::power_average $grid $falling 10e3 200e3] 1e-4
} -result 1

foreach {name script message} {
    short {wake::link::power_average {10e3 199e3} {1 1} 10e3 200e3} {data from 10000.0 Hz to 199000.0 Hz do not cover 10000.0 Hz to 200000.0 Hz}
    late {wake::link::power_average {10.1e3 200e3} {1 1} 10e3 200e3} {data from 10100.0 Hz to 200000.0 Hz do not cover 10000.0 Hz to 200000.0 Hz}
    order {wake::link::power_average {10e3 300e3 200e3} {1 1 1} 10e3 200e3} {frequencies do not increase at 200000.0 Hz}
    negative {wake::link::power_average {10e3 200e3} {1 -1} 10e3 200e3} {density is negative at 200000.0 Hz: -1.0}
    lengths {wake::link::power_average {10e3 200e3} {1} 10e3 200e3} {2 frequencies against 1 densities}
    single {wake::link::power_average {10e3} {1} 10e3 200e3} {a band average needs at least two points}
    text {wake::link::power_average {10e3 200e3} {1 x} 10e3 200e3} {density is not a number: x}
    band {wake::link::power_average {10e3 200e3} {1 1} 200e3 10e3} {band edge 10000.0 is not above 200000.0}
} {
    test link-average-$name "power average refuses $name data" -body $script -returnCodes error -result $message
}

test link-density-at {log-log between grid points, error outside} -body {
    list [format %.4g [wake::link::density_at {1e4 4e4} {2 1} 2e4]] \
        [catch {wake::link::density_at {1e4 4e4} {2 1} 5e4} message] $message
} -result {1.414 1 {50000.0 Hz lies outside the data}}

# the post script on synthetic run folders, at a corner of the tests' own sizing
set postSizing [file join $root tests cases post sizing.csv]

proc post {folder args} {
    set settings [dict create -corner tt -sizing $::postSizing]
    foreach {option value} $args {
        if {![dict exists $settings $option]} {
            error "no option $option"
        }
        dict set settings $option $value
    }
    return [post_figures $::root $folder [dict get $settings -corner] [dict get $settings -sizing]]
}

proc synthetic {name args} {
    return [spectrum_folder [file join $::work $name] {*}$args]
}

test link-post-flat {flat 100 nV/rtHz at 2 kV/W is 50 pW/rtHz} -body {
    set figures [post [synthetic flat]]
    set hand [expr {1e-7 / 2000}]
    list [close_to [dict get $figures nep_pw] [expr {$hand * 1e12}] 1e-5] \
        [close_to [dict get $figures sensitivity_dbm] \
            [expr {10 * log10($hand / 1e-3) + 5 * log10(200e3) + 11}] 1e-5] \
        [close_to [dict get $figures nep_10k_pw] 50 1e-5] [close_to [dict get $figures nep_200k_pw] 50 1e-5]
} -result {1 1 1 1}

test link-post-flicker {1/f output noise against the closed form} -body {
    set figures [post [synthetic flicker -shape flicker]]
    # S = (1e-7)^2 * 10 kHz / f
    set hand [expr {sqrt(1e-14 * 10e3 * log(20) / 190e3) / 2000}]
    list [close_to [dict get $figures nep_pw] [expr {$hand * 1e12}] 1e-5] \
        [close_to [dict get $figures nep_10k_pw] 50 1e-5] \
        [close_to [dict get $figures nep_200k_pw] [expr {50 / sqrt(20)}] 1e-5]
} -result {1 1 1}

test link-post-gain {a gain of 2 from det to the output halves the NEP} -body {
    set figures [post [synthetic gain -gainReal 1.2 -gainImaginary -1.6]]
    close_to [dict get $figures nep_pw] 25 1e-5
} -result 1

test link-post-responsivity {twice the responsivity halves the NEP} -body {
    set figures [post [synthetic doubled -responsivity 4000]]
    close_to [dict get $figures nep_pw] 25 1e-5
} -result 1

# responsivity error by hand, 100 (simulated / predicted - 1), with the sizing's 2500 V/W at ss_cold,
# 1600 V/W at ss_hot, 4000 V/W at ff_cold and 1250 V/W at ff_hot
foreach {name corner responsivity error} {
    ss_cold_under ss_cold 2000 -20
    ss_hot_over ss_hot 2000 25
    ff_cold_under ff_cold 3000 -25
    ff_hot_over ff_hot 1500 20
    tt_equal tt 2000 0
} {
    test link-post-responsivity-error-$name "$responsivity V/W simulated at $corner is $error % off the prediction" -body {
        dict get [post [synthetic error_$name -responsivity $responsivity] -corner $corner] responsivity_error_pct
    } -result $error
}

foreach {name options message} [list \
    no_corner {-corner {}} \
        {post.tcl: SIGNOFF_CORNER is not set} \
    unknown_corner {-corner fs_hot} \
        {post.tcl: SIGNOFF_CORNER fs_hot is no corner of the sizing} \
    no_sizing [list -sizing [file join $work no_sizing.csv]] \
        "post.tcl: no sizing file [file join $work no_sizing.csv]" \
    garbled_sizing [list -sizing [file join $root tests cases post sizing_garbled.csv]] \
        "post.tcl: [file join $root tests cases post sizing_garbled.csv] line 5 responsivity_vpw is not a number: 1600x" \
    zero_prediction [list -sizing [file join $root tests cases post sizing_zero.csv]] \
        {post.tcl: the sizing predicts 0.0 V/W at tt, which is no responsivity} \
] {
    test link-post-fails-$name "post script fails on $name" -body {
        post [synthetic sizing_$name] {*}$options
    } -returnCodes error -result $message
}

proc lines_of {shape} {
    set folder [synthetic lines_$shape -shape $shape]
    set channel [open [file join $folder rx_noise.dat]]
    set noise [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open [file join $folder rx_gain.dat]]
    set gain [split [string trimright [read $channel]] \n]
    close $channel
    return [list $gain $noise]
}
lassign [lines_of flat] flatGain flatNoise

foreach {name options message} [list \
    negative {-responsivity -1690} \
        {post.tcl: responsivity is -1690.0 V/W, but a carrier must raise v(ref) - v(det)} \
    zero {-responsivity 0} \
        {post.tcl: responsivity is 0.0 V/W, but a carrier must raise v(ref) - v(det)} \
    no_responsivity {-runLog "responsivity_off_vpw = 1\n"} \
        {post.tcl: expected one line 'responsivity_vpw = number' in run.log, found 0} \
    two_responsivities {-runLog "responsivity_vpw = 3000\nresponsivity_vpw = 3000\n"} \
        {post.tcl: expected one line 'responsivity_vpw = number' in run.log, found 2} \
    garbled_responsivity {-runLog "responsivity_vpw = 3e3x\n"} \
        {post.tcl: responsivity_vpw is not a number: 3e3x} \
    garbled_noise [list -noiseLines [lreplace $flatNoise 5 5 " 3.0000000000e+04  1.0e-7x "]] \
        {post.tcl: rx_noise.dat line 6 field is not a number: 1.0e-7x} \
    short_noise_line [list -noiseLines [lreplace $flatNoise 5 5 " 3.0000000000e+04 "]] \
        {post.tcl: rx_noise.dat line 6 has 1 fields, not 2} \
    real_gain [list -gainLines [lreplace $flatGain 0 0 " 1.0000000000e+04  1.0 "]] \
        {post.tcl: rx_gain.dat line 1 has 2 fields, not 3} \
    missing_row [list -noiseLines [lrange $flatNoise 0 end-1]] \
        {post.tcl: rx_gain.dat has 201 rows and rx_noise.dat 200} \
    shifted [list -noiseLines [lreplace $flatNoise 50 50 " 1.0100000000e+04  1.0e-7 "]] \
        {post.tcl: gain at 10000.0 Hz sits beside noise at 10100.0 Hz} \
    zero_gain {-gainReal 0 -gainImaginary 0} \
        {post.tcl: gain is zero at 1000.0 Hz} \
    narrow_band {-high 190e3} \
        {post.tcl: data from 1000.0 Hz to 190000.0 Hz do not cover 10000.0 Hz to 200000.0 Hz} \
    empty_noise {-noiseLines {{}}} \
        {post.tcl: rx_noise.dat holds 0 rows} \
] {
    test link-post-fails-$name "post script fails on $name" -body {
        post [synthetic bad_$name {*}$options]
    } -returnCodes error -result $message
}

foreach file {run.log rx_gain.dat rx_noise.dat} {
    test link-post-missing-$file "post script fails without $file" -body {
        set folder [synthetic missing_$file]
        file delete [file join $folder $file]
        post $folder
    } -returnCodes error -result "post.tcl: no $file in [file join $work missing_$file]"
}

# band limit: -3 dB against the gain at 10 kHz, |A(f)|^2 = |A(10 kHz)|^2 / 2
proc band_of_poles {pole count} {
    set x0 [expr {10e3 / $pole}]
    return [expr {$pole * sqrt(2 ** (1.0 / $count) * (1 + $x0 ** 2) - 1)}]
}

# second order with Q = 1.5, peaked by 4 dB, against the falling root of
# u^2 + (1/Q^2 - 2) u + 1 - 2 D0 = 0, u = (f / f0)^2, D0 the denominator at 10 kHz
proc peaked {pole quality frequency} {
    set x [expr {double($frequency) / $pole}]
    set real [expr {1 - $x ** 2}]
    set imaginary [expr {$x / $quality}]
    set denominator [expr {$real ** 2 + $imaginary ** 2}]
    return [list [expr {$real / $denominator}] [expr {-$imaginary / $denominator}]]
}

proc band_of_peak {pole quality} {
    set x0 [expr {10e3 / $pole}]
    set d0 [expr {(1 - $x0 ** 2) ** 2 + ($x0 / $quality) ** 2}]
    set b [expr {1 / $quality ** 2 - 2}]
    set u [expr {(-$b + sqrt($b ** 2 - 4 * (1 - 2 * $d0))) / 2}]
    return [expr {$pole * sqrt($u)}]
}

# one pole at 500 kHz times a dip of the given depth around 120 kHz
proc dipped {depth frequency} {
    lassign [poles 500e3 1 $frequency] real imaginary
    set distance [expr {log10($frequency / 120e3) / 0.05}]
    set factor [expr {1 - $depth * exp(-$distance * $distance)}]
    return [list [expr {$real * $factor}] [expr {$imaginary * $factor}]]
}

test link-post-band-one-pole {one pole at 500 kHz is 3 dB down from 10 kHz at 500.2 kHz} -body {
    set band [dict get [post [synthetic band_one]] band_khz]
    list [format %.1f [expr {[band_of_poles 500e3 1] / 1e3}]] [close_to $band [expr {[band_of_poles 500e3 1] / 1e3}] 1e-3]
} -result {500.2 1}

test link-post-band-four-poles {four poles at 1 MHz, like the chain, are 3 dB down at 435 kHz} -body {
    set band [dict get [post [synthetic band_four -response {poles 1e6 4}]] band_khz]
    list [format %.0f [expr {[band_of_poles 1e6 4] / 1e3}]] [close_to $band [expr {[band_of_poles 1e6 4] / 1e3}] 1e-3]
} -result {435 1}

test link-post-band-peaked {a gain that peaks before it falls is taken where it falls, not at the peak} -body {
    set band [dict get [post [synthetic band_peaked -response {peaked 400e3 1.5}]] band_khz]
    list [format %.1f [expr {[band_of_peak 400e3 1.5] / 1e3}]] [close_to $band [expr {[band_of_peak 400e3 1.5] / 1e3}] 1e-3]
} -result {571.9 1}

# the first crossing is taken; a dip that stays within 3 dB is passed over
test link-post-band-first-crossing {a dip of 4.7 dB at 120 kHz sets the band, one of 2.7 dB does not} -body {
    set deep [dict get [post [synthetic band_deep -response {dipped 0.4}]] band_khz]
    set shallow [dict get [post [synthetic band_shallow -response {dipped 0.25}]] band_khz]
    list [expr {$deep > 100 && $deep < 120}] [close_to $shallow [expr {[band_of_poles 500e3 1] / 1e3}] 1e-3]
} -result {1 1}

# ends of the search: the sweep's last row just past the band, and 1 kHz for sigma
test link-post-band-last-row {a sweep that ends at 501 kHz, just past the band, still finds it} -body {
    set band [dict get [post [synthetic band_last -high 501e3]] band_khz]
    close_to $band [expr {[band_of_poles 500e3 1] / 1e3}] 1e-3
} -result 1

test link-post-sigma-first-row {a sweep that starts at 1 kHz gives sigma} -body {
    dict exists [post [synthetic sigma_first -low 1e3]] sigma_uv
} -result 1

foreach {name options message} [list \
    band_short {-high 500e3} \
        {post.tcl: gain stays within 3 dB of its value at 10000.0 Hz up to 500000.0 Hz, the end of the sweep} \
    band_flat {-response {poles 1e12 1}} \
        {post.tcl: gain stays within 3 dB of its value at 10000.0 Hz up to 10000000.0 Hz, the end of the sweep} \
    band_truncated {-high 300e3} \
        {post.tcl: gain stays within 3 dB of its value at 10000.0 Hz up to 300000.0 Hz, the end of the sweep} \
    sigma_late {-low 1001} \
        {post.tcl: data from 1001.0 Hz to 10000000.0 Hz do not cover 1000.0 Hz to *} \
    inverted {-gainReal -1.0} \
        {post.tcl: gain from det - ref to outp - outn has the real part -0.9996* at 10000.0 Hz, where it must be positive} \
] {
    test link-post-fails-$name "post script fails on $name" -body {
        post [synthetic bad_$name {*}$options]
    } -returnCodes error -match glob -result $message
}

# noise referred to det from 1 kHz to the band limit; the synthetic output noise is the shape times
# the response, so the referred density is the shape over the constant gain
test link-post-sigma-flat {flat 100 nV/rtHz at det over 1 kHz to 500.2 kHz is 70.65 uV} -body {
    set hand [expr {1e-7 * sqrt([band_of_poles 500e3 1] - 1e3) * 1e6}]
    list [format %.2f $hand] [close_to [dict get [post [synthetic sigma_flat]] sigma_uv] $hand 1e-3]
} -result {70.65 1}

test link-post-sigma-flicker {1e-14 (10 kHz / f) V^2/Hz at det gives sqrt(1e-10 ln(500.2))} -body {
    set hand [expr {sqrt(1e-10 * log([band_of_poles 500e3 1] / 1e3)) * 1e6}]
    list [format %.2f $hand] [close_to [dict get [post [synthetic sigma_flicker -shape flicker]] sigma_uv] $hand 1e-3]
} -result {24.93 1}

test link-post-sigma-gain {a gain of 2 from det to the output halves sigma} -body {
    set figures [post [synthetic sigma_gain -gainReal 1.2 -gainImaginary -1.6]]
    close_to [dict get $figures sigma_uv] [expr {1e-7 * sqrt([band_of_poles 500e3 1] - 1e3) * 1e6 / 2}] 1e-3
} -result 1

# step s = R_v * 100 nW against sigma
test link-post-step {2 kV/W gives a 200 uV step, 2.831 sigma of the flat case} -body {
    set figures [post [synthetic step_flat]]
    set hand [expr {200e-6 / (1e-7 * sqrt([band_of_poles 500e3 1] - 1e3))}]
    list [dict get $figures step_uv] [format %.3f $hand] [close_to [dict get $figures s_sigma] $hand 1e-3]
} -result {200 2.831 1}

test link-post-step-doubled {twice the responsivity doubles the step and s/sigma, and keeps sigma} -body {
    set single [post [synthetic step_single]]
    set double [post [synthetic step_double -responsivity 4000]]
    list [dict get $double step_uv] [close_to [dict get $double s_sigma] [expr {2 * [dict get $single s_sigma]}] 1e-5] \
        [close_to [dict get $double sigma_uv] [dict get $single sigma_uv] 1e-5]
} -result {400 1 1}

# the null of the chain output, just inside and just past its limit
proc null_log {null} {
    return "responsivity_vpw = 2000\nnull_mv = $null\n"
}
foreach {name null} {inside 0.0999 inside_negative -0.0999} {
    test link-post-null-$name "a null of $null mV is taken" -body {
        dict exists [post [synthetic null_$name -runLog [null_log $null]]] nep_pw
    } -result 1
}

foreach {name options message} [list \
    null_over [list -runLog [null_log 0.1001]] \
        {post.tcl: outp - outn is 0.1001 mV at the operating point, more than the null's 0.1 mV} \
    null_under [list -runLog [null_log -0.1001]] \
        {post.tcl: outp - outn is -0.1001 mV at the operating point, more than the null's 0.1 mV} \
    no_null [list -runLog "responsivity_vpw = 2000\n"] \
        {post.tcl: expected one line 'null_mv = number' in run.log, found 0} \
    garbled_null [list -runLog [null_log 2e-06x]] \
        {post.tcl: null_mv is not a number: 2e-06x} \
    garbled_gain_band [list -gainLines [lreplace $flatGain 150 150 " 1.0000000000e+06  1.0x  0.0 "]] \
        {post.tcl: rx_gain.dat line 151 field is not a number: 1.0x} \
    garbled_noise_band [list -noiseLines [lreplace $flatNoise 180 180 " 3.9810717055e+06  nan "]] \
        {post.tcl: rx_noise.dat line 181 field is not a number: nan} \
] {
    test link-post-fails-$name "post script fails on $name" -body {
        post [synthetic bad_$name {*}$options]
    } -returnCodes error -result $message
}

test link-post-no-folder {post script without a folder or SIGNOFF_DIR} -body {
    set script [file join $root benches post.tcl]
    list [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output] \
        [string trim [regsub {child process exited abnormally$} $output ""]]
} -result {1 {post.tcl: no folder given and SIGNOFF_DIR is not set}}

# the rx bench on the schematic at tt, run as signoff would with the kit's typical corner
set typical [list {*}[corner_header tt typ 27] ".include [file join $root design wakeup_fe.spice]"]
set detector [design_device $root xm1]
lassign [bench_parts [file join $root benches rx.sp]] rxNetlist rxControl
set rxFolder [file join $work rx_tt]
set rxError ""
set rxValues {}
set rxFigures {}
if {[catch {
    set rxValues [wake::ngspice::run $rxFolder [join [list {*}$typical $rxNetlist] \n] $rxControl \
        -title "rx bench at tt"]
    set rxFigures [post $rxFolder -sizing [file join $root design sizing.csv]]
} message]} {
    set rxError $message
}

# g_m2nd of one detector device at its own bias, from three copies beside the schematic at
# gate voltages 5 mV apart, with the gate and drain voltages copied by dependent sources; the
# load is the transimpedance from the pair's drains (dp, under the cascode) to det
set step 5e-3
set squareNetlist [join [list {*}$typical \
    "vdd vdd 0 1.2" "xdut vdd 0 rfp rfn 0 wakeup_fe" \
    "rsp sp rfp 50" "vsp sp mid dc 0 ac 0" "vsn mid sn dc 0 ac 0" "rsn sn rfn 50" \
    "iinj 0 xdut.dp dc 0 ac 1u" \
    "edrain drain 0 xdut.dp 0 1" "egate gate 0 xdut.vg 0 1" \
    "vlow gate glow $step" "vhigh ghigh gate $step" \
    "vid0 drain d0 0" "vid1 drain d1 0" "vid2 drain d2 0" \
    "xlow d0 glow 0 0 $detector" "xmid d1 gate 0 0 $detector" "xhigh d2 ghigh 0 0 $detector"] \n]
set squareControl {
    op
    let id_low = i(vid0)
    let id_mid = i(vid1)
    let id_high = i(vid2)
    let vdrain = v(xdut.dp)
    let vgate = v(xdut.vg)
    echo "id_low = $&id_low"
    echo "id_mid = $&id_mid"
    echo "id_high = $&id_high"
    echo "vdrain = $&vdrain"
    echo "vgate = $&vgate"
    ac lin 1 10k 10k
    let load = mag(v(xdut.det)) / 1u
    echo "load = $&load"
    alter @iinj[acmag] = 0
    alter @vsp[acmag] = 4.47213595e-3
    alter @vsn[acmag] = 4.47213595e-3
    ac lin 1 2.45g 2.45g
    let gate_peak = mag(v(rfp) - v(xdut.vg))
    echo "gate_peak = $&gate_peak"
}

proc rows {folder name} {
    set rows {}
    foreach line [split [string trim [read_text [file join $folder $name]]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# trapezoids of a power density over the rows up to a frequency
proc trapezoid {frequencies powers top} {
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            p1 [lrange $powers 0 end-1] p2 [lrange $powers 1 end] {
        if {$f1 >= $top} break
        if {$f2 > $top} {
            set p2 [expr {$p1 + ($p2 - $p1) * ($top - $f1) / ($f2 - $f1)}]
            set f2 $top
        }
        set sum [expr {$sum + ($p1 + $p2) / 2 * ($f2 - $f1)}]
    }
    return $sum
}

# the post script's figures against ngspice's own integral and plain trapezoids of the bench's files
test link-rx-bench-tt {rx bench and post script on the schematic at tt} -body {
    if {$rxError ne ""} { error $rxError }
    set frequencies {}
    set output {}
    set referred {}
    set gain10k ""
    foreach gain [rows $rxFolder rx_gain.dat] noise [rows $rxFolder rx_noise.dat] {
        lassign $gain frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {abs($frequency / 10e3 - 1) < 1e-9} {
            set gain10k [expr {20 * log10($magnitude)}]
        }
        lappend frequencies $frequency
        lappend output [expr {[lindex $noise 1] ** 2}]
        lappend referred [expr {([lindex $noise 1] / $magnitude) ** 2}]
    }
    set whole [expr {sqrt([trapezoid $frequencies $output 10e6]) * 1e3}]
    set band [expr {[dict get $rxFigures band_khz] * 1e3}]
    set sigma [expr {sqrt([trapezoid $frequencies $referred $band] - [trapezoid $frequencies $referred 1e3]) * 1e6}]
    set stepUv [expr {[dict get $rxValues responsivity_vpw] * 100e-9 * 1e6}]
    puts [format "rx bench at tt: chain gain %.2f dB, band %.1f kHz, sigma %.2f uV (trapezoids %.2f uV),\
        step %.1f uV, s/sigma %.3f; output noise %.2f mV (trapezoids %.2f mV); null %.2g mV" \
        [dict get $rxValues chain_gain_db] [dict get $rxFigures band_khz] [dict get $rxFigures sigma_uv] $sigma \
        [dict get $rxFigures step_uv] [dict get $rxFigures s_sigma] [dict get $rxValues output_noise_mv] $whole \
        [dict get $rxValues null_mv]]
    list [expr {[dict get $rxValues responsivity_vpw] > 1000}] \
        [expr {abs([dict get $rxValues chain_gain_db] - $gain10k) < 0.01}] \
        [close_to [dict get $rxValues output_noise_mv] $whole 0.01] \
        [close_to [dict get $rxFigures sigma_uv] $sigma 0.01] \
        [close_to [dict get $rxFigures step_uv] $stepUv 1e-5] \
        [close_to [dict get $rxFigures s_sigma] [expr {$stepUv / $sigma}] 0.01] \
        [close_to [dict get $rxFigures sensitivity_dbm] \
            [wake::link::sensitivity [expr {[dict get $rxFigures nep_pw] * 1e-12}] 200e3 11] 1e-5]
} -result {1 1 1 1 1 1 1}

# 10 nA planted into ref, 0.5 mV at the load like the largest offset of the extracted detector,
# must be nulled by as much current into det, because the two loads are equal; the chain's gain
# at the null is that of the bench at tt
proc without_transients {control} {
    set kept {}
    foreach paragraph [split [string map [list \n\n \x01] $control] \x01] {
        if {![regexp -line {^tran } $paragraph]} {
            lappend kept $paragraph
        }
    }
    return [join $kept \n\n]
}
test link-rx-null-planted {the null search takes up 10 nA planted into ref at tt} -body {
    if {$rxError ne ""} { error $rxError }
    set values [wake::ngspice::run [file join $work null_tt] \
        [join [list {*}$typical $rxNetlist "iplant 0 xdut.ref dc 10n"] \n] [without_transients $rxControl] \
        -title "null search with 10 nA into ref at tt"]
    puts [format "null at tt with 10 nA into ref: %.3g mV, %.4f nA into det, chain gain %.3f dB against %.3f dB" \
        [dict get $values null_mv] [dict get $values null_na] [dict get $values chain_gain_db] \
        [dict get $rxValues chain_gain_db]]
    list [expr {abs([dict get $values null_mv]) < 0.01}] [close_to [dict get $values null_na] 10 0.01] \
        [expr {abs([dict get $values chain_gain_db] - [dict get $rxValues chain_gain_db]) < 0.05}]
} -result {1 1 1}

test link-rx-null-planted-far {the null search reaches 80 nA planted into ref at tt, past twenty steps of 2 nA} -body {
    if {$rxError ne ""} { error $rxError }
    set values [wake::ngspice::run [file join $work null_far_tt] \
        [join [list {*}$typical $rxNetlist "iplant 0 xdut.ref dc 80n"] \n] [without_transients $rxControl] \
        -title "null search with 80 nA into ref at tt"]
    puts [format "null at tt with 80 nA into ref: %.3g mV, %.4f nA into det" [dict get $values null_mv] [dict get $values null_na]]
    list [expr {abs([dict get $values null_mv]) < 0.01}] [close_to [dict get $values null_na] 80 0.01]
} -result {1 1}

test link-square-law-rx-tt {square law with g_m2nd from an operating point against the rx bench at tt, within 10 %} -body {
    if {$rxError ne ""} { error $rxError }
    set values [wake::ngspice::run [file join $work square_tt] $squareNetlist $squareControl \
        -title "square law at tt"]
    dict with values {}
    # the detector pair sinks current out of det, so the ammeters read it positive
    set gm2 [expr {($id_high + $id_low - 2 * $id_mid) / (2 * $step ** 2)}]
    set amplitude [expr {$gate_peak / sqrt(2)}]
    set predicted [wake::link::responsivity $load [list [list $gm2 $amplitude] [list $gm2 $amplitude]] 100e-9]
    set simulated [dict get $rxValues responsivity_vpw]
    puts [format "square law at tt: g_m2nd %.4g A/V2 at vg %.4f V, drain %.4f V, load %.0f Ohm,\
        gate %.4f mV peak; %.0f V/W predicted, %.0f V/W simulated (%+.1f %%)" \
        $gm2 $vgate $vdrain $load [expr {$gate_peak * 1e3}] $predicted $simulated \
        [expr {100 * ($predicted - $simulated) / $simulated}]]
    puts [format "rx bench at tt: nep %.2f pW/rtHz (%.1f at 10 kHz, %.1f at 200 kHz), sensitivity %.2f dBm,\
        responsivity %+.2f %% off the sizing" \
        [dict get $rxFigures nep_pw] [dict get $rxFigures nep_10k_pw] [dict get $rxFigures nep_200k_pw] \
        [dict get $rxFigures sensitivity_dbm] [dict get $rxFigures responsivity_error_pct]]
    close_to $predicted $simulated 0.10
} -result 1

cleanupTests
