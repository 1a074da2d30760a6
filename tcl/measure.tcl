# ------------------------------------------------------------------
# measure.tcl   Figures computed from bench results
# ------------------------------------------------------------------

package provide discrat::measure 1.0

namespace eval measure {
    namespace export read_figures require nonlinearity span drift worst_deviation \
        count_error ratio_error settle_time common_capacitance
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# Every "name = number" line of an ngspice log, the last value of a name winning.
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# The named figures, in order, or an error naming those absent.
proc measure::require {figures names} {
    set missing {}
    set values {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        } else {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "missing figures: [join $missing {, }]"
    }
    return $values
}

proc measure::check_numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: not a number: $value"
        }
    }
}

# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

# Largest departure from the end-point line, in percent of the span.
proc measure::nonlinearity {capacitances widths} {
    check_numbers capacitances $capacitances 3
    check_numbers widths $widths 3
    if {[llength $capacitances] != [llength $widths]} {
        error "[llength $capacitances] capacitances against [llength $widths] widths"
    }

    set c0 [lindex $capacitances 0]
    set c1 [lindex $capacitances end]
    set t0 [lindex $widths 0]
    set t1 [lindex $widths end]
    if {$c1 == $c0} {
        error "end-point capacitances are equal"
    }
    set span [expr {double($t1) - $t0}]
    if {$span == 0} {
        error "zero span"
    }

    set worst 0.0
    foreach c $capacitances t $widths {
        set line [expr {$t0 + $span * ($c - $c0) / ($c1 - $c0)}]
        set deviation [expr {abs($t - $line) / abs($span) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

proc measure::span {widths} {
    check_numbers widths $widths 2
    return [expr {double([lindex $widths end]) - [lindex $widths 0]}]
}

# ------------------------------------------------------------------
# Drift and mismatch
# ------------------------------------------------------------------

# Spread of the values, in percent of the reference value.
proc measure::drift {values reference} {
    check_numbers values $values 2
    check_numbers reference [list $reference]
    if {$reference == 0} {
        error "reference value is zero"
    }
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / abs(double($reference)) * 100.0}]
}

# Largest relative departure of any value from the reference, in percent.
proc measure::worst_deviation {values reference} {
    check_numbers values $values 1
    check_numbers reference [list $reference]
    if {$reference == 0} {
        error "reference value is zero"
    }
    set worst 0.0
    foreach value $values {
        set deviation [expr {abs(double($value) / $reference - 1.0) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------

# Counted ratio against the pulse-width ratio, in percent.
proc measure::count_error {nx nref tx tref} {
    check_numbers counts [list $nx $nref $tx $tref]
    if {$nref <= 0 || $tref <= 0 || $tx <= 0} {
        error "counts and widths must be positive: $nx $nref $tx $tref"
    }
    return [expr {abs((double($nx) / $nref) / (double($tx) / $tref) - 1.0) * 100.0}]
}

# Counted ratio against (CX + pin load) / CREF, signed, in percent.
proc measure::ratio_error {nx nref cx {pin 0.5e-12} {reference 9e-12}} {
    check_numbers inputs [list $nx $nref $cx $pin $reference]
    if {$nref <= 0 || $cx <= 0} {
        error "reference count and capacitance must be positive: $nref $cx"
    }
    set ideal [expr {(double($cx) + $pin) / $reference}]
    return [expr {((double($nx) / $nref) / $ideal - 1.0) * 100.0}]
}

# Energy of one conversion in pJ, from its mean current in uA, the
# supply in V and its time in us.
proc measure::energy {current supply time} {
    check_numbers inputs [list $current $supply $time]
    if {$current <= 0 || $supply <= 0 || $time <= 0} {
        error "current, supply and time must be positive: $current $supply $time"
    }
    return [expr {double($current) * $supply * $time}]
}

# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

# First time after which every sample stays within the tolerance (a fraction) of the final one.
proc measure::settle_time {times values tolerance} {
    check_numbers times $times 2
    check_numbers values $values 2
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set final [lindex $values end]
    if {$final == 0} {
        error "final value is zero"
    }
    set settled [lindex $times 0]
    foreach t $times v $values {
        if {abs($v - $final) > $tolerance * abs($final)} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    return $settled
}

# ------------------------------------------------------------------
# Common capacitance
# ------------------------------------------------------------------

# Capacitance common to both pulses, from their width ratio and the two nominal capacitors.
proc measure::common_capacitance {ratio transducer reference} {
    check_numbers inputs [list $ratio $transducer $reference]
    if {$ratio == 1} {
        error "equal pulses carry no information on the common capacitance"
    }
    return [expr {(double($transducer) - $ratio * $reference) / ($ratio - 1.0)}]
}
