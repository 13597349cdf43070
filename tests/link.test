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
        {post.tcl: rx_gain.dat has 96 rows and rx_noise.dat 95} \
    shifted [list -noiseLines [lreplace $flatNoise 1 1 " 1.2100000000e+04  1.0e-7 "]] \
        {post.tcl: gain at 12000.0 Hz sits beside noise at 12100.0 Hz} \
    zero_gain {-gainReal 0 -gainImaginary 0} \
        {post.tcl: gain is zero at 10000.0 Hz} \
    narrow_band {-high 190e3} \
        {post.tcl: data from 10000.0 Hz to 190000.0 Hz do not cover 10000.0 Hz to 200000.0 Hz} \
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
    "vdd vdd 0 1.2" "xdut vdd 0 rfp rfn wakeup_fe" \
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

# ngspice's own integral of the output noise, with the gain from det to the output near 1
test link-rx-bench-tt {rx bench and post script on the schematic at tt} -body {
    if {$rxError ne ""} { error $rxError }
    set integrated [expr {[dict get $rxValues noise_uv] * 1e-6 / sqrt(190e3) \
        / [dict get $rxValues responsivity_vpw] * 1e12}]
    list [expr {[dict get $rxValues responsivity_vpw] > 1000}] \
        [close_to [dict get $rxFigures nep_pw] $integrated 0.01] \
        [close_to [dict get $rxFigures sensitivity_dbm] \
            [wake::link::sensitivity [expr {[dict get $rxFigures nep_pw] * 1e-12}] 200e3 11] 1e-5]
} -result {1 1 1}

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
