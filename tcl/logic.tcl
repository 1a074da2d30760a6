# ------------------------------------------------------------------
# logic.tcl   Figures read from logic simulations and the flow
# ------------------------------------------------------------------

package provide discrat::logic 1.0

namespace eval logic {
    namespace export read_simulation read_slack worst_slack route_violations \
        route_log_violations
}

proc logic::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------

# The counts NAMES from a simulation log, each printed exactly once as
# "name = N". A log that reports a simulator error fails even when
# its counts are there, because Icarus carries on after some of them.
proc logic::read_simulation {path names} {
    set text [read_text $path "simulation log"]

    foreach line [split $text \n] {
        if {[regexp {^\s*(VVP ERROR|ERROR|FATAL|Error|internal error)\M} $line]} {
            error "simulation error in $path: [string trim $line]"
        }
    }

    set counts [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "no $name in $path"
        }
        if {[llength $found] > 2} {
            error "$name printed [expr {[llength $found] / 2}] times in $path"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "$name is not a count in $path: $value"
        }
        dict set counts $name [scan $value %d]
    }
    return $counts
}

# ------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------

# Setup and hold slack from a report holding the output of
# report_worst_slack -max and -min, in that order.
proc logic::read_slack {path} {
    set text [read_text $path "timing report"]

    set found [regexp -all -inline -line {^\s*worst slack(?:\s+(?:max|min))?\s+(\S+)\s*$} $text]
    if {[llength $found] != 4} {
        error "expected two worst slack lines in $path, found [expr {[llength $found] / 2}]"
    }
    set setup [lindex $found 1]
    set hold  [lindex $found 3]
    foreach {name value} [list setup $setup hold $hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "$name slack is not a number in $path: $value"
        }
    }
    return [dict create setup $setup hold $hold]
}

# The corner and value of the smallest slack in a list of corner,
# slack pairs.
proc logic::worst_slack {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst_slack needs corner and slack pairs, got: $pairs"
    }
    set worst {}
    foreach {corner slack} $pairs {
        if {![string is double -strict $slack]} {
            error "slack at $corner is not a number: $slack"
        }
        if {$worst eq {} || $slack < [lindex $worst 1]} {
            set worst [list $corner $slack]
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

# Violations listed in the detailed router's DRC report. Each entry is
# a "violation type:" line with its sources, comment and box below it.
proc logic::route_violations {path} {
    set text [read_text $path "routing DRC report"]

    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(srcs:|comment:|bbox\s*=|cell\s*:|layer\s*:)} $line]} {
            error "unread line in $path: $line"
        }
    }
    return $count
}

# Violations left after the router's last iteration, from its log
proc logic::route_log_violations {path} {
    set text [read_text $path "routing log"]

    set found [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $found] == 0} {
        error "no violation count in $path"
    }
    return [lindex $found end]
}
