# ------------------------------------------------------------------
# noise.test   Cases for the noise and jitter procedures
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl noise.tcl]

proc near {a b {tolerance 0.005}} { expr {abs($a - $b) <= $tolerance * abs($b)} }

# Flat spectrum of power density psd from 0.1 Hz to top
proc flat {psd {top 1e9}} {
    set frequencies {}
    for {set f 0.1} {$f <= $top * 1.0001} {set f [expr {$f * 10.0}]} {
        lappend frequencies $f
    }
    list $frequencies [lmap f $frequencies {set psd}]
}

# K/f from 0.1 Hz to 1 GHz, 20 points a decade
proc flicker {k} {
    set frequencies {}
    for {set n 0} {$n <= 200} {incr n} {
        lappend frequencies [expr {0.1 * pow(10.0, $n / 20.0)}]
    }
    list $frequencies [lmap f $frequencies {expr {$k / $f}}]
}

# ------------------------------------------------------------------
# Reading spectra
# ------------------------------------------------------------------

test read-1 {columns of a wrdata file} -body {
    set table [noise::read_spectrum [file join $here cases noise_spectrum.txt]]
    list [llength [dict get $table frequency]] [lindex [dict get $table frequency] 1] \
         [lindex [dict get $table onoise_spectrum] end] [lindex [dict get $table inoise_spectrum] 0]
} -result {4 1.0000000000e+01 3.2623805393e-13 1.0626619392e-10}

test read-2 {missing file fails} -body {
    noise::read_spectrum [file join $here cases noise_absent.txt]
} -returnCodes error -match glob -result {no spectrum at *}

test read-3 {garbled number fails} -body {
    noise::read_spectrum [file join $here cases noise_garbled.txt]
} -returnCodes error -result {spectrum noise_garbled.txt, row 2: not a number: 9.25788658l9e-12}

test read-4 {missing column fails} -body {
    noise::read_spectrum [file join $here cases noise_no_inoise.txt]
} -returnCodes error -result {spectrum noise_no_inoise.txt has no column inoise_spectrum}

test read-5 {short row fails} -body {
    noise::read_spectrum [file join $here cases noise_ragged.txt]
} -returnCodes error -result {spectrum noise_ragged.txt, row 2: 2 values against 3 columns}

test read-6 {frequencies out of order fail} -body {
    noise::read_spectrum [file join $here cases noise_falling.txt]
} -returnCodes error -match glob -result {spectrum frequencies must rise*}

test read-7 {header alone fails} -body {
    noise::read_spectrum [file join $here cases noise_header_only.txt]
} -returnCodes error -result {a spectrum needs at least 2 points, got 0}

# ------------------------------------------------------------------
# Densities
# ------------------------------------------------------------------

test density-1 {1/f read exactly between two points} -body {
    near [noise::density_at {10 1000} {1e-20 1e-22} 100] 1e-21 1e-9
} -result 1

test density-2 {outside the spectrum fails} -body {
    noise::density_at {10 1000} {1e-20 1e-22} 2000
} -returnCodes error -result {2000 Hz is outside the spectrum}

test density-3 {negative density fails} -body {
    noise::density_at {10 1000} {1e-20 -1e-22} 100
} -returnCodes error -result {negative density -1e-22 at 1000 Hz}

test gain-1 {output over input, and a zero input fails} -body {
    list [noise::gain {2.0 6.0} {1.0 2.0}] [catch {noise::gain {1 2} {1 0}}]
} -result {{2.0 3.0} 1}

test injected-1 {a source adds its density times the gain squared} -body {
    noise::add_injected {1.0 2.0} {2.0 3.0} 0.5
} -result {3.0 6.5}

# ------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------

test window-1 {flat density over one window gives S/(2T)} -body {
    lassign [flat 1e-24] frequencies psd
    near [noise::window_variance $frequencies $psd {{1 0 40e-6}}] [expr {1e-24 / (2 * 40e-6)}]
} -result 1

test window-2 {two separate windows of flat density add their variances} -body {
    lassign [flat 1e-24] frequencies psd
    set windows {{1 24.5e-6 49e-6} {-1 71e-6 36e-6}}
    near [noise::window_variance $frequencies $psd $windows] [expr {1e-24 / 2 * (1 / 49e-6 + 1 / 36e-6)}]
} -result 1

test window-3 {adjacent windows of flat density, sharing an edge} -body {
    lassign [flat 1e-24] frequencies psd
    set windows {{1 24.5e-6 49e-6} {-1 67e-6 36e-6}}
    near [noise::window_variance $frequencies $psd $windows] [expr {1e-24 / 2 * (1 / 49e-6 + 1 / 36e-6)}]
} -result 1

test window-4 {weights scale the variance by their square} -body {
    lassign [flat 1e-24] frequencies psd
    near [noise::window_variance $frequencies $psd {{3 0 40e-6}}] [expr {9e-24 / (2 * 40e-6)}]
} -result 1

# A line of power P at 25 kHz, windows of 10 us centred 20 us apart:
# the difference doubles the line, the sum cancels it.
test window-5 {difference of two windows against a line at half their spacing} -body {
    set frequencies {1 24900 25000 25100 1e6}
    set psd {0 0 1e-20 0 0}
    set shape [expr {sin(acos(-1) / 4) / (acos(-1) / 4)}]
    set expected [expr {4 * $shape * $shape * 1e-20 * 100}]
    set difference [noise::window_variance $frequencies $psd {{1 0 10e-6} {-1 20e-6 10e-6}}]
    set sum [noise::window_variance $frequencies $psd {{1 0 10e-6} {1 20e-6 10e-6}}]
    list [near $difference $expected 0.01] [expr {$sum < 0.01 * $expected}]
} -result {1 1}

# The integral of sinc^2(pi f T) / f from f0 is ln(1 / (pi f0 T)) + 3/2 - gamma - ln 2
# while pi f0 T is small.
test window-6 {1/f density over one window} -body {
    lassign [flicker 1e-22] frequencies psd
    set gamma 0.5772156649
    set expected [expr {1e-22 * (log(1 / (acos(-1) * 0.1 * 49e-6)) + 1.5 - $gamma - log(2))}]
    near [noise::window_variance $frequencies $psd {{1 0 49e-6}}] $expected 0.002
} -result 1

test window-7 {slow noise cancels in the ratio of two pulses} -body {
    lassign [flicker 1e-22] frequencies psd
    set single [noise::window_variance $frequencies $psd {{1 0 49e-6}}]
    set difference [noise::window_variance $frequencies $psd {{1 24.5e-6 49e-6} {-1 71e-6 36e-6}}]
    set sum [noise::window_variance $frequencies $psd {{1 24.5e-6 49e-6} {1 71e-6 36e-6}}]
    list [expr {$difference < 0.3 * $single}] [expr {$sum > 3 * $single}]
} -result {1 1}

test window-8 {one sample reads the whole band} -body {
    lassign [flat 1e-14 1e6] frequencies psd
    near [noise::window_variance $frequencies $psd {{2 5e-6 0}}] [expr {4e-14 * (1e6 - 0.1)}]
} -result 1

test window-9 {two samples of flat density, 40 us apart} -body {
    lassign [flat 1e-14 1e6] frequencies psd
    near [noise::window_variance $frequencies $psd {{1 0 0} {-1 40e-6 0}}] [expr {2e-14 * (1e6 - 0.1)}] 0.01
} -result 1

test window-10 {no windows fail} -body {
    noise::window_variance {1 10} {1 1} {}
} -returnCodes error -result {no windows}

test window-11 {negative length fails} -body {
    noise::window_variance {1 10} {1 1} {{1 0 -1e-6}}
} -returnCodes error -result {negative window length -1e-6}

test window-12 {garbled weight fails} -body {
    noise::window_variance {1 10} {1 1} {{one 0 1e-6}}
} -returnCodes error -result {window: not a number: one}

test window-13 {unequal spectrum lengths fail} -body {
    noise::window_variance {1 10 100} {1 1} {{1 0 1e-6}}
} -returnCodes error -result {3 frequencies against 2 densities}

# ------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------

test silent-1 {thermal, silent, neither, garbled} -body {
    list [noise::resistor_silent 1.0001] [noise::resistor_silent 0.0] \
         [catch {noise::resistor_silent 0.5}] [catch {noise::resistor_silent nan1}]
} -result {0 1 1 1}

test width-1 {C VTH / I} -body {
    near [noise::pulse_width 9e-12 0.4 1e-7] 36e-6 1e-12
} -result 1

test width-2 {zero current fails} -body {
    noise::pulse_width 9e-12 0.4 0
} -returnCodes error -match glob -result {pulse width needs positive*}

test jitter-1 {noise over slope} -body {
    near [noise::crossing_jitter 300e-6 1e4] 30e-9 1e-12
} -result 1

test jitter-2 {zero slope fails} -body {
    noise::crossing_jitter 300e-6 0
} -returnCodes error -match glob -result {jitter needs*}

test lsb-1 {span over the reference width, in 1024 steps} -body {
    near [noise::lsb 33e-6 49e-6 36e-6] [expr {16.0 / 36 / 1024}] 1e-12
} -result 1

test lsb-2 {widths in the wrong order fail} -body {
    noise::lsb 49e-6 33e-6 36e-6
} -returnCodes error -match glob -result {LSB needs the 11.79 pF pulse longer*}

# 1000 counts of reference, equal pulses: 1/12 count squared on each
test resolution-1 {one LSB of noise leaves ten bits} -body {
    list [near [noise::effective_resolution 1.0] 10.0 1e-12] \
         [near [noise::effective_resolution 2.0] 9.0 1e-12] \
         [near [noise::effective_resolution 0.5] 11.0 1e-12]
} -result {1 1 1}

test resolution-2 {zero, negative or garbled noise fails} -body {
    list [catch {noise::effective_resolution 0}] [catch {noise::effective_resolution -1}] \
         [catch {noise::effective_resolution 1,5}] [catch {noise::effective_resolution {}}]
} -result {1 1 1 1}

test step-energy-1 {energy over 2^ER steps} -body {
    list [near [noise::step_energy 100e-12 10.0] [expr {100e-12 / 1024.0}] 1e-12] \
         [near [noise::step_energy 100e-12 9.0] [expr {100e-12 / 512.0}] 1e-12]
} -result {1 1}

test step-energy-2 {zero energy or a garbled resolution fails} -body {
    list [catch {noise::step_energy 0 10}] [catch {noise::step_energy 1e-12 ten}]
} -result {1 1}

test quantisation-1 {one count over twelve on each pulse} -body {
    near [noise::quantisation 1.0 10e-6] [expr {sqrt(2.0 / 12.0) / 1000.0}] 1e-9
} -result 1

test quantisation-2 {the transducer count weighs by the ratio} -body {
    set low  [noise::quantisation 0.5 10e-6]
    set high [noise::quantisation 2.0 10e-6]
    list [near $low [expr {sqrt(1.25 / 12.0) / 1000.0}] 1e-9] [near $high [expr {sqrt(5.0 / 12.0) / 1000.0}] 1e-9]
} -result {1 1}

test quantisation-3 {garbled or zero width fails} -body {
    list [catch {noise::quantisation 1.0 0}] [catch {noise::quantisation 1.0 1O}]
} -returnCodes ok -result {1 1}

test thermal-1 {kT/C of both releases at 27 C, over the trip} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    near [noise::thermal_charge 1.0 10e-12 10e-12 0.5 27] [expr {sqrt(2 * $kt / 10e-12) / 0.5}] 1e-9
} -result 1

test thermal-2 {unequal capacitors in both orders, and the ratio} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set expected [expr {1.5 * sqrt($kt / 5e-12 + $kt / 20e-12) / 0.5}]
    list [near [noise::thermal_charge 1.5 5e-12 20e-12 0.5 27] $expected 1e-9] \
         [near [noise::thermal_charge 1.5 20e-12 5e-12 0.5 27] $expected 1e-9]
} -result {1 1}

test thermal-3 {temperature in Celsius, not kelvin} -body {
    set cold [noise::thermal_charge 1.0 10e-12 10e-12 0.5 -20]
    set hot  [noise::thermal_charge 1.0 10e-12 10e-12 0.5 85]
    near [expr {$hot / $cold}] [expr {sqrt(358.15 / 253.15)}] 1e-9
} -result 1

test thermal-4 {missing or impossible temperature fails} -body {
    list [catch {noise::thermal_charge 1.0 1e-11 1e-11 0.5 {}}] \
         [catch {noise::thermal_charge 1.0 1e-11 1e-11 0.5 -300}]
} -result {1 1}

test shot-1 {Poisson charge of both pulses} -body {
    near [noise::shot_floor 1.0 1e-12 1e-12] [expr {sqrt(2 * 1.602176634e-19 / 1e-12)}] 1e-9
} -result 1

test shot-2 {negative charge fails} -body {
    noise::shot_floor 1.0 -1e-12 1e-12
} -returnCodes error -match glob -result {shot floor needs*}

test ramp-1 {ramp gain short of DC gain scales the noise, above it counts as DC} -body {
    list [noise::ramp_factor 60 30] [noise::ramp_factor 60 90] [catch {noise::ramp_factor 60 0}]
} -result {2.0 1.0 1}

# ------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------

# 100 nA, 0.4 V, 9 pF reference and 0.55 pF on the CX side. The current
# noise is flat; the detector refers 100 nV/rtHz to its input up to 1 MHz.
proc point {args} {
    dict merge [dict create supply 1.2 trip 0.4 starve 0.61 current 1e-7 current_reference 1e-7 \
        capacitance_cx 8.37e-12 capacitance_reference 9e-12 cx_bench 7.82e-12 \
        segment 50000 rppd_density 2.87e-8 ideal_density 2.87e-8 temperature 27 \
        gain_ramp_cref 1e6 gain_ramp_cx782 1e6 gain_ramp_cx1179 1e6] $args
}

proc spectra {} {
    set frequencies {0.1 1 10 100 1e3 1e4 1e5 1e6 1e7 1e8 1e9}
    set current [dict create frequency $frequencies \
        onoise_spectrum [lmap f $frequencies {expr {3e-13}}] \
        inoise_spectrum [lmap f $frequencies {expr {6e-13}}]]
    set frequencies {0.1 1e3 1e6 1.000001e6 1e9}
    set detector [dict create frequency $frequencies \
        onoise_spectrum {6e-6 6e-6 6e-6 0 0} inoise_spectrum {1e-7 1e-7 1e-7 1e-7 1e-7}]
    list $current $detector
}

test figures-1 {per-pulse jitter and code noise of flat spectra} -body {
    lassign [spectra] current detector
    set figures [noise::figures [point] $current $current $detector]
    set sigma [expr {1e-7 * sqrt(1e6)}]
    set reference [expr {9e-12 * 0.4 / 1e-7}]
    set transducer [expr {(11.79e-12 + 0.55e-12) * 0.4 / 1e-7}]
    set cref [expr {hypot(sqrt(9e-26 * $reference / 2) / 1e-7, $sigma / (1e-7 / 9e-12))}]
    set cx1179 [expr {hypot(sqrt(9e-26 * $transducer / 2) / 1e-7, $sigma / (1e-7 / 12.34e-12))}]
    set mirror [expr {sqrt(9e-26 / 2 * (1 / $transducer + 1 / $reference)) / 1e-7}]
    set crossing [expr {sqrt(2) * $sigma / 0.4}]
    set lsb [expr {3.97e-12 * 0.4 / 1e-7 / $reference / 1024}]
    set ratio [expr {$transducer / $reference}]
    list [near [dict get $figures jitter_cref_estimate_ns] [expr {$cref * 1e9}]] \
         [near [dict get $figures jitter_cx1179_estimate_ns] [expr {$cx1179 * 1e9}]] \
         [near [dict get $figures detector_noise_estimate_uv] [expr {$sigma * 1e6}]] \
         [near [dict get $figures code_noise_mirror_cx1179_estimate_lsb] [expr {$ratio * $mirror / $lsb}]] \
         [near [dict get $figures code_noise_detector_cx1179_estimate_lsb] [expr {$ratio * $crossing / $lsb}] 0.01] \
         [near [dict get $figures mirror_noise_estimate_pa_rthz] 0.3] \
         [dict get $figures rppd_noise_ratio_estimate]
} -result {1 1 1 1 1 1 1.0}

test figures-2 {a silent rppd gets 4kT/R of the string through the injection gain} -body {
    lassign [spectra] current detector
    set figures [noise::figures [point rppd_density 0] $current $current $detector]
    set thermal [expr {2.87e-8 ** 2 / 50000 / (36 * 50000)}]
    set expected [expr {sqrt(9e-26 + $thermal * 0.25) * 1e12}]
    list [dict get $figures rppd_noise_ratio_estimate] \
         [near [dict get $figures mirror_noise_estimate_pa_rthz] $expected]
} -result {0.0 1}

test figures-3 {detector away from its trip point fails} -body {
    lassign [spectra] current detector
    noise::figures [point starve 1.15] $current $current $detector
} -returnCodes error -result {detector output 1.15 V is not near its trip point}

test figures-4 {missing operating figure fails} -body {
    lassign [spectra] current detector
    noise::figures [dict remove [point] trip] $current $current $detector
} -returnCodes error -result {operating point lacks trip}

test figures-5 {rppd neither thermal nor silent fails} -body {
    lassign [spectra] current detector
    noise::figures [point rppd_density 1.4e-8] $current $current $detector
} -returnCodes error -match glob -result {resistor noise is * neither thermal nor silent}

# A line of power P at f0, 50 Hz wide, and a flat floor of 1e-40. Both
# have a gain of one at 0.1 Hz.
proc line {f0 power} {
    set frequencies [list 0.1 1 [expr {$f0 - 50}] $f0 [expr {$f0 + 50}] 1e9]
    set density [expr {sqrt($power / 50)}]
    dict create frequency $frequencies onoise_spectrum [list 1e-20 0 0 $density 0 0] \
        inoise_spectrum {1e-20 1 1 1 1 1}
}

proc floor {} {
    dict create frequency {0.1 1e9} onoise_spectrum {1e-20 1e-20} inoise_spectrum {1e-20 1}
}

# The line sits at half the spacing of the two samples (the ends of the
# pulses), where their difference doubles it.
test figures-6 {detector samples at the pulse ends, a gap apart} -body {
    set reference [expr {9e-12 * 0.4 / 1e-7}]
    set transducer [expr {(11.79e-12 + 0.55e-12) * 0.4 / 1e-7}]
    set f0 [expr {1 / (2 * ($reference + $noise::gap))}]
    set figures [noise::figures [point] [floor] [floor] [line $f0 1e-12]]
    set lsb [expr {3.97e-12 * 0.4 / 1e-7 / $reference / 1024}]
    set expected [expr {$transducer / $reference * sqrt(4 * 1e-12) / 0.4 / $lsb}]
    near [dict get $figures code_noise_detector_cx1179_estimate_lsb] $expected 0.01
} -result 1

# The line sits at half the spacing of the two pulse centres, where the
# difference of the window means adds their sinc values.
test figures-7 {current windows are the two pulses, a gap apart} -body {
    set reference [expr {9e-12 * 0.4 / 1e-7}]
    set transducer [expr {(11.79e-12 + 0.55e-12) * 0.4 / 1e-7}]
    set spacing [expr {$transducer / 2 + $noise::gap + $reference / 2}]
    set f0 [expr {1 / (2 * $spacing)}]
    set figures [noise::figures [point] [line $f0 1e-24] [line $f0 1e-24] [floor]]
    set pi [expr {acos(-1)}]
    set shapes 0
    foreach width [list $transducer $reference] {
        set x [expr {$pi * $f0 * $width}]
        set shapes [expr {$shapes + sin($x) / $x}]
    }
    set lsb [expr {3.97e-12 * 0.4 / 1e-7 / $reference / 1024}]
    set expected [expr {$transducer / $reference * sqrt(1e-24) * $shapes / 1e-7 / $lsb}]
    near [dict get $figures code_noise_mirror_cx1179_estimate_lsb] $expected
} -result 1

# A flat current noise of 2qI: the mirror part equals the shot floor and
# the charging factor is one.
test figures-9 {shot-noise current gives a charging factor of one} -body {
    set q 1.602176634e-19
    set frequencies {0.1 1 10 100 1e3 1e4 1e5 1e6 1e7 1e8 1e9}
    set density [expr {sqrt(2 * $q * 1e-7)}]
    set current [dict create frequency $frequencies \
        onoise_spectrum [lmap f $frequencies {set density}] inoise_spectrum [lmap f $frequencies {expr 1.0}]]
    set figures [noise::figures [point] $current $current [floor]]
    list [near [dict get $figures charging_factor_cx1179_estimate] 1.0 0.01] \
         [near [dict get $figures code_noise_mirror_cx1179_estimate_lsb] \
               [dict get $figures code_noise_floor_cx1179_estimate_lsb] 0.005]
} -result {1 1}

test figures-10 {quantisation and kT/C of the bench point} -body {
    set figures [noise::figures [point] [floor] [floor] [floor]]
    set reference [expr {9e-12 * 0.4 / 1e-7}]
    set transducer [expr {12.34e-12 * 0.4 / 1e-7}]
    set ratio [expr {$transducer / $reference}]
    set lsb [expr {3.97e-12 * 0.4 / 1e-7 / $reference / 1024}]
    set quantisation [expr {sqrt((1 + $ratio ** 2) / 12.0) * 10e-9 / $reference / $lsb}]
    set kt [expr {1.380649e-23 * 300.15}]
    set thermal [expr {$ratio * sqrt($kt / 12.34e-12 + $kt / 9e-12) / 0.4 / $lsb}]
    list [near [dict get $figures code_noise_quantisation_cx1179_estimate_lsb] $quantisation] \
         [near [dict get $figures code_noise_ktc_cx1179_estimate_lsb] $thermal] \
         [near [dict get $figures code_noise_cx1179_estimate_lsb] [expr {hypot($quantisation, $thermal)}] 0.01]
} -result {1 1 1}

test figures-11 {a ramp gain of half the DC gain doubles the detector part} -body {
    lassign [spectra] current detector
    set full [noise::figures [point] $current $current $detector]
    set half [noise::figures [point gain_ramp_cref 30 gain_ramp_cx782 30 gain_ramp_cx1179 30] $current $current $detector]
    list [near [dict get $half code_noise_detector_cx1179_estimate_lsb] \
               [expr {2 * [dict get $full code_noise_detector_cx1179_estimate_lsb]}]] \
         [near [dict get $half detector_ramp_gain_cx1179_estimate] 0.5]
} -result {1 1}

test figures-12 {missing ramp gain or temperature fails} -body {
    lassign [spectra] current detector
    list [catch {noise::figures [dict remove [point] gain_ramp_cx782] $current $current $detector} message] $message \
         [catch {noise::figures [dict remove [point] temperature] $current $current $detector}]
} -result {1 {operating point lacks gain_ramp_cx782} 1}

test figures-8 {detector without gain fails} -body {
    set detector [dict replace [floor] onoise_spectrum {0 1e-20}]
    noise::figures [point] [floor] [floor] $detector
} -returnCodes error -result {detector has no gain at its trip point}

cleanupTests
