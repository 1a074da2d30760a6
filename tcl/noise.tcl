# ------------------------------------------------------------------
# noise.tcl   Pulse jitter and code noise from noise spectra
# ------------------------------------------------------------------

package provide discrat::noise 1.0

namespace eval noise {
    namespace export read_spectrum power gain add_injected density_at window_variance \
        resistor_silent pulse_width crossing_jitter lsb quantisation thermal_charge shot_floor \
        ramp_factor effective_resolution step_energy figures

    # Points per decade below the linear grid and in the tail, linear
    # steps per period of the widest window span, and periods of the
    # shortest edge spacing before the tail is averaged.
    variable per_decade   100
    variable per_period   8
    variable tail_periods 16

    # DISCH_CYCLES of discrat_ctrl plus its synchroniser, 100 MHz
    variable gap 4.04e-6

    # Segments of R1 in discrat_iref
    variable segments 36

    # Count clock, elementary charge, Boltzmann's constant
    variable clock     10e-9
    variable electron  1.602176634e-19
    variable boltzmann 1.380649e-23
}

# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

# Columns of a wrdata file written with wr_singlescale and wr_vecnames.
proc noise::read_spectrum {path {columns {frequency onoise_spectrum inoise_spectrum}}} {
    if {![file readable $path]} {
        error "no spectrum at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    set table [dict create]
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "spectrum [file tail $path] has no column $column"
        }
        dict set table $column {}
        lappend indices $index
    }

    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "spectrum [file tail $path], row $row: [llength $line] values against [llength $header] columns"
        }
        foreach column $columns index $indices {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "spectrum [file tail $path], row $row: not a number: $value"
            }
            dict lappend table $column $value
        }
    }
    check_spectrum [dict get $table [lindex $columns 0]] [dict get $table [lindex $columns 1]]
    return $table
}

proc noise::check_spectrum {frequencies densities} {
    if {[llength $frequencies] < 2} {
        error "a spectrum needs at least 2 points, got [llength $frequencies]"
    }
    if {[llength $frequencies] != [llength $densities]} {
        error "[llength $frequencies] frequencies against [llength $densities] densities"
    }
    set previous 0.0
    foreach f $frequencies s $densities {
        if {![string is double -strict $f] || ![string is double -strict $s]} {
            error "spectrum: not a number: $f $s"
        }
        if {$f <= $previous} {
            error "spectrum frequencies must rise from above zero: $f after $previous"
        }
        if {$s < 0} {
            error "negative density $s at $f Hz"
        }
        set previous $f
    }
}

# Power densities from amplitude densities
proc noise::power {densities} {
    lmap s $densities {expr {double($s) * $s}}
}

# Gain from the noise input to the output, as ngspice refers it
proc noise::gain {output input} {
    if {[llength $output] != [llength $input]} {
        error "[llength $output] output densities against [llength $input] input densities"
    }
    lmap out $output in $input {
        if {$in <= 0} {
            error "input-referred density must be positive: $in"
        }
        expr {double($out) / $in}
    }
}

# A source of power density psd, reaching the output through gains
proc noise::add_injected {output gains psd} {
    if {[llength $output] != [llength $gains]} {
        error "[llength $output] densities against [llength $gains] gains"
    }
    lmap s $output g $gains {expr {$s + $psd * $g * $g}}
}

# Log-log between points, linear next to a zero
proc noise::interpolate {f f0 f1 s0 s1} {
    if {$s0 > 0 && $s1 > 0} {
        return [expr {$s0 * exp(log($s1 / $s0) * log($f / $f0) / log($f1 / $f0))}]
    }
    return [expr {$s0 + ($s1 - $s0) * ($f - $f0) / ($f1 - $f0)}]
}

proc noise::density_at {frequencies psd f} {
    check_spectrum $frequencies $psd
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "$f Hz is outside the spectrum"
    }
    set k 1
    while {[lindex $frequencies $k] < $f} {
        incr k
    }
    interpolate $f [lindex $frequencies $k-1] [lindex $frequencies $k] \
        [lindex $psd $k-1] [lindex $psd $k]
}

# ------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------

# Variance of sum(weight * mean of the noise over a window), windows
# given as {weight centre length} in seconds. A length of zero is a
# sample. The weight is |sum w sinc(pi f L) exp(-j 2 pi f c)|^2, taken
# on a grid fine enough for its ripple up to a number of periods of the
# shortest edge spacing, and by its mean above that.
proc noise::window_variance {frequencies psd windows} {
    variable per_decade
    variable per_period
    variable tail_periods

    check_spectrum $frequencies $psd
    if {[llength $windows] == 0} {
        error "no windows"
    }
    set edges [dict create]
    set samples [dict create]
    foreach window $windows {
        if {[llength $window] != 3} {
            error "a window is {weight centre length}: $window"
        }
        lassign $window weight centre length
        foreach value $window {
            if {![string is double -strict $value]} {
                error "window: not a number: $value"
            }
        }
        if {$length < 0} {
            error "negative window length $length"
        }
        if {$length == 0} {
            set time [format %.12g $centre]
            if {![dict exists $samples $time]} {
                dict set samples $time 0.0
            }
            dict set samples $time [expr {[dict get $samples $time] + $weight}]
        } else {
            foreach {time step} [list [expr {$centre - $length / 2.0}] [expr {double($weight) / $length}] \
                                      [expr {$centre + $length / 2.0}] [expr {-double($weight) / $length}]] {
                set time [format %.12g $time]
                if {![dict exists $edges $time]} {
                    dict set edges $time 0.0
                }
                dict set edges $time [expr {[dict get $edges $time] + $step}]
            }
        }
    }

    # Time scales
    set times [lsort -real -unique [concat [dict keys $edges] [dict keys $samples]]]
    set extent [expr {[lindex $times end] - [lindex $times 0]}]
    set shortest ""
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set spacing [expr {$later - $earlier}]
        if {$shortest eq "" || $spacing < $shortest} {
            set shortest $spacing
        }
    }
    set first [lindex $frequencies 0]
    set last  [lindex $frequencies end]
    if {$shortest eq ""} {
        set corner $first
    } else {
        set corner [expr {min($tail_periods / $shortest, $last)}]
    }

    # Rippled part
    set grid {}
    if {$corner > $first} {
        set step [expr {1.0 / ($per_period * $extent)}]
        set ratio [expr {pow(10.0, 1.0 / $per_decade)}]
        set f $first
        while {$f < $corner && $f * ($ratio - 1.0) < $step} {
            lappend grid $f
            set f [expr {$f * $ratio}]
        }
        while {$f < $corner} {
            lappend grid $f
            set f [expr {$f + $step}]
        }
        lappend grid $corner
        foreach f $frequencies {
            if {$f > $first && $f < $corner} {
                lappend grid $f
            }
        }
        set grid [lsort -real -unique $grid]
    }
    set total [integrate $frequencies $psd $grid [list ::noise::exact_weight $windows]]

    # Averaged tail
    if {$corner < $last} {
        set floor 0.0
        dict for {time weight} $samples {
            set floor [expr {$floor + $weight * $weight}]
        }
        set jumps 0.0
        dict for {time step} $edges {
            set jumps [expr {$jumps + $step * $step}]
        }
        set ratio [expr {pow(10.0, 1.0 / $per_decade)}]
        set grid [list $corner $last]
        for {set f $corner} {$f < $last} {set f [expr {$f * $ratio}]} {
            lappend grid $f
        }
        foreach f $frequencies {
            if {$f > $corner} {
                lappend grid $f
            }
        }
        set grid [lsort -real -unique $grid]
        set total [expr {$total + [integrate $frequencies $psd $grid \
            [list ::noise::mean_weight $floor $jumps]]}]
    }
    return $total
}

proc noise::exact_weight {windows f} {
    set real 0.0
    set imaginary 0.0
    foreach window $windows {
        lassign $window weight centre length
        set x [expr {acos(-1) * $f * $length}]
        set shape [expr {$x == 0 ? 1.0 : sin($x) / $x}]
        set phase [expr {2.0 * acos(-1) * $f * $centre}]
        set real [expr {$real + $weight * $shape * cos($phase)}]
        set imaginary [expr {$imaginary - $weight * $shape * sin($phase)}]
    }
    expr {$real * $real + $imaginary * $imaginary}
}

proc noise::mean_weight {floor jumps f} {
    set omega [expr {2.0 * acos(-1) * $f}]
    expr {$floor + $jumps / ($omega * $omega)}
}

# Trapezoid of psd times weight over an ascending grid inside the spectrum
proc noise::integrate {frequencies psd grid weight} {
    set total 0.0
    set k 1
    set count [llength $frequencies]
    set previous ""
    foreach f $grid {
        while {$k < $count - 1 && [lindex $frequencies $k] < $f} {
            incr k
        }
        set s [interpolate $f [lindex $frequencies $k-1] [lindex $frequencies $k] \
            [lindex $psd $k-1] [lindex $psd $k]]
        set value [expr {$s * [{*}$weight $f]}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($value + $last_value) * ($f - $previous)}]
        }
        set previous $f
        set last_value $value
    }
    return $total
}

# ------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------

# Whether a resistor is silent in .noise, from its density over that of
# an ideal resistor of the same value
proc noise::resistor_silent {ratio} {
    if {![string is double -strict $ratio]} {
        error "resistor noise ratio is not a number: $ratio"
    }
    if {$ratio >= 0.9 && $ratio <= 1.1} {
        return 0
    }
    if {$ratio >= 0 && $ratio < 0.1} {
        return 1
    }
    error "resistor noise is $ratio of the ideal resistor's, neither thermal nor silent"
}

proc noise::pulse_width {capacitance trip current} {
    foreach value [list $capacitance $trip $current] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pulse width needs positive capacitance, trip voltage and current: $capacitance $trip $current"
        }
    }
    expr {double($capacitance) * $trip / $current}
}

proc noise::crossing_jitter {sigma slope} {
    if {![string is double -strict $sigma] || ![string is double -strict $slope] || $sigma < 0 || $slope <= 0} {
        error "jitter needs a noise of at least zero and a positive slope: $sigma $slope"
    }
    expr {double($sigma) / $slope}
}

# One code step of the 10-bit ratio, in ratio units
proc noise::lsb {low high reference} {
    foreach value [list $low $high $reference] {
        if {![string is double -strict $value] || $value <= 0} {
            error "LSB needs positive widths: $low $high $reference"
        }
    }
    if {$high <= $low} {
        error "LSB needs the 11.79 pF pulse longer than the 7.82 pF one: $low $high"
    }
    expr {(double($high) - $low) / $reference / 1024.0}
}

# Counter quantisation of a ratio, in ratio units. Each pulse starts on
# a clock edge and ends at a time uniform over a period, so each count
# carries 1/12 of a count squared; the reference count divides both.
proc noise::quantisation {ratio reference_width} {
    variable clock
    foreach value [list $ratio $reference_width] {
        if {![string is double -strict $value] || $value <= 0} {
            error "quantisation needs a positive ratio and reference width: $ratio $reference_width"
        }
    }
    set counts [expr {double($reference_width) / $clock}]
    expr {sqrt((1.0 + $ratio * $ratio) / 12.0) / $counts}
}

# kT/C left on the sense node of each pulse when DISCH releases it, in
# ratio units. Temperature in Celsius.
proc noise::thermal_charge {ratio capacitance reference_capacitance trip temperature} {
    variable boltzmann
    foreach value [list $ratio $capacitance $reference_capacitance $trip] {
        if {![string is double -strict $value] || $value <= 0} {
            error "kT/C needs positive ratio, capacitances and trip voltage: $ratio $capacitance $reference_capacitance $trip"
        }
    }
    if {![string is double -strict $temperature] || $temperature <= -273.15} {
        error "kT/C needs a temperature in Celsius: $temperature"
    }
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    expr {$ratio * sqrt($kt / $capacitance + $kt / $reference_capacitance) / $trip}
}

# Shot noise of the charge of both pulses, in ratio units: the floor of
# a charging current whose noise factor is one.
proc noise::shot_floor {ratio charge reference_charge} {
    variable electron
    foreach value [list $ratio $charge $reference_charge] {
        if {![string is double -strict $value] || $value <= 0} {
            error "shot floor needs a positive ratio and charges: $ratio $charge $reference_charge"
        }
    }
    expr {$ratio * sqrt($electron / $charge + $electron / $reference_charge)}
}

# Factor on the detector's input noise when its ramp gain falls short of
# its DC gain. A ramp gain above the DC gain counts as the DC gain.
proc noise::ramp_factor {dc ramp} {
    foreach value [list $dc $ramp] {
        if {![string is double -strict $value] || $value <= 0} {
            error "detector gains must be positive: DC $dc, ramp $ramp"
        }
    }
    expr {max(1.0, double($dc) / $ramp)}
}

# Effective resolution of the 10-bit code from its noise in LSB rms
proc noise::effective_resolution {code_noise} {
    if {![string is double -strict $code_noise] || $code_noise <= 0} {
        error "effective resolution needs a positive code noise: $code_noise"
    }
    expr {10.0 - log(double($code_noise)) / log(2.0)}
}

# Energy of one conversion over 2^ER conversion steps
proc noise::step_energy {energy resolution} {
    if {![string is double -strict $energy] || $energy <= 0 || ![string is double -strict $resolution]} {
        error "step energy needs a positive energy and a resolution: $energy $resolution"
    }
    expr {double($energy) / pow(2.0, $resolution)}
}

# ------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------

# Figures of one corner, as a list of name value pairs. point holds the
# deck's operating point; middle, high and detector are its spectra.
proc noise::figures {point middle high detector} {
    variable gap
    variable segments

    foreach name {supply trip starve current current_reference capacitance_cx
                  capacitance_reference cx_bench segment rppd_density ideal_density
                  temperature gain_ramp_cref gain_ramp_cx782 gain_ramp_cx1179} {
        if {![dict exists $point $name]} {
            error "operating point lacks $name"
        }
        set $name [dict get $point $name]
    }
    if {abs($starve - $supply / 2.0) > 0.25 * $supply} {
        error "detector output $starve V is not near its trip point"
    }
    set figures {}

    # Resistor check
    set ratio [expr {double($rppd_density) / $ideal_density}]
    set silent [resistor_silent $ratio]
    lappend figures rppd_noise_ratio_estimate $ratio

    # Current noise
    # A silent rppd gets 4kT/R of the whole string across VBN, reaching
    # the output through the gain of the injection source.
    set frequencies [dict get $middle frequency]
    set current_psd [power [dict get $middle onoise_spectrum]]
    set high_psd [power [dict get $high onoise_spectrum]]
    if {$silent} {
        set thermal [expr {double($ideal_density) ** 2 / $segment / ($segments * $segment)}]
        set current_psd [add_injected $current_psd \
            [gain [dict get $middle onoise_spectrum] [dict get $middle inoise_spectrum]] $thermal]
        set high_psd [add_injected $high_psd \
            [gain [dict get $high onoise_spectrum] [dict get $high inoise_spectrum]] $thermal]
    }
    lappend figures mirror_noise_1hz_estimate_pa_rthz \
        [expr {sqrt([density_at $frequencies $current_psd 1.0]) * 1e12}]
    lappend figures mirror_noise_estimate_pa_rthz \
        [expr {sqrt([density_at $frequencies $current_psd 1e5]) * 1e12}]
    lappend figures mirror_noise_high_estimate_pa_rthz \
        [expr {sqrt([density_at [dict get $high frequency] $high_psd 1e5]) * 1e12}]

    # Detector noise
    # Its output noise at the trip point over its DC gain, so that the
    # crossing sees the starved inverter's own bandwidth.
    set detector_frequencies [dict get $detector frequency]
    set detector_gain [lindex [gain [dict get $detector onoise_spectrum] [dict get $detector inoise_spectrum]] 0]
    if {$detector_gain <= 0} {
        error "detector has no gain at its trip point"
    }
    set detector_psd [lmap s [power [dict get $detector onoise_spectrum]] {
        expr {$s / ($detector_gain * $detector_gain)}
    }]
    set detector_variance [window_variance $detector_frequencies $detector_psd {{1 0 0}}]
    set ramp [dict create]
    foreach label {cref cx782 cx1179} {
        dict set ramp $label [ramp_factor $detector_gain [set gain_ramp_$label]]
        lappend figures detector_ramp_gain_${label}_estimate [expr {[set gain_ramp_$label] / $detector_gain}]
    }
    lappend figures detector_noise_estimate_nv_rthz \
        [expr {sqrt([density_at $detector_frequencies [power [dict get $detector inoise_spectrum]] 1e5]) * 1e9}]
    lappend figures detector_noise_estimate_uv [expr {sqrt($detector_variance) * 1e6}]

    # Pulses
    set parasitic [expr {$capacitance_cx - $cx_bench}]
    set reference_width [pulse_width $capacitance_reference $trip $current_reference]
    set reference_slope [expr {$current_reference / $capacitance_reference}]
    set pulses [dict create]
    foreach {label cx} {cx782 7.82e-12 cx1179 11.79e-12} {
        set capacitance [expr {$cx + $parasitic}]
        dict set pulses $label [list [pulse_width $capacitance $trip $current] [expr {$current / $capacitance}]]
    }
    set lsb [lsb [lindex [dict get $pulses cx782] 0] [lindex [dict get $pulses cx1179] 0] $reference_width]

    # Per-pulse jitter
    set jitter [dict create]
    dict set pulses cref [list $reference_width $reference_slope]
    foreach label {cref cx782 cx1179} {
        lassign [dict get $pulses $label] width slope
        set relative [window_variance $frequencies $current_psd [list [list [expr {1.0 / $current}] 0 $width]]]
        set mirror_jitter [expr {$width * sqrt($relative)}]
        set crossing [crossing_jitter [expr {[dict get $ramp $label] * sqrt($detector_variance)}] $slope]
        dict set jitter $label [expr {hypot($mirror_jitter, $crossing)}]
        lappend figures jitter_${label}_estimate_ns [expr {[dict get $jitter $label] * 1e9}]
    }

    # Ratio noise
    # Transducer pulse from zero, reference pulse after the gap. The
    # current counts through the mean over each pulse, the detector
    # through its sample at each pulse's end. The two parts are added as
    # independent although both carry the reference's noise, because the
    # mean passes about 1/(2T) and the sample the detector's own band.
    # The counter's quantisation and the kT/C of each release add to them
    # as independent terms.
    foreach label {cx782 cx1179} {
        lassign [dict get $pulses $label] width slope
        set ratio [expr {$width / $reference_width}]
        set start [expr {$width + $gap}]
        set current_windows [list \
            [list [expr {1.0 / $current}] [expr {$width / 2.0}] $width] \
            [list [expr {-1.0 / $current_reference}] [expr {$start + $reference_width / 2.0}] $reference_width]]
        set detector_windows [list \
            [list [expr {[dict get $ramp $label] / ($slope * $width)}] $width 0] \
            [list [expr {-[dict get $ramp cref] / ($reference_slope * $reference_width)}] \
                [expr {$start + $reference_width}] 0]]
        set mirror_part [expr {$ratio * sqrt([window_variance $frequencies $current_psd $current_windows])}]
        set detector_part [expr {$ratio * sqrt([window_variance $detector_frequencies $detector_psd $detector_windows])}]
        set quantisation_part [quantisation $ratio $reference_width]
        set thermal_part [thermal_charge $ratio [expr {$current / $slope}] $capacitance_reference $trip $temperature]
        set floor [shot_floor $ratio [expr {$width * $current}] [expr {$reference_width * $current_reference}]]
        set analog [expr {hypot($mirror_part, $detector_part)}]
        set total [expr {sqrt($analog ** 2 + $quantisation_part ** 2 + $thermal_part ** 2)}]
        set independent [expr {$ratio * hypot([dict get $jitter $label] / $width, [dict get $jitter cref] / $reference_width)}]

        lappend figures ratio_noise_${label}_estimate_ppm [expr {$analog / $ratio * 1e6}]
        lappend figures code_noise_${label}_estimate_lsb [expr {$total / $lsb}]
        lappend figures resolution_${label}_estimate_bits [effective_resolution [expr {$total / $lsb}]]
        lappend figures code_noise_mirror_${label}_estimate_lsb [expr {$mirror_part / $lsb}]
        lappend figures code_noise_detector_${label}_estimate_lsb [expr {$detector_part / $lsb}]
        lappend figures code_noise_quantisation_${label}_estimate_lsb [expr {$quantisation_part / $lsb}]
        lappend figures code_noise_ktc_${label}_estimate_lsb [expr {$thermal_part / $lsb}]
        lappend figures code_noise_floor_${label}_estimate_lsb [expr {$floor / $lsb}]
        lappend figures charging_factor_${label}_estimate [expr {($mirror_part / $floor) ** 2}]
        lappend figures code_noise_independent_${label}_estimate_lsb [expr {$independent / $lsb}]
    }
    return $figures
}
