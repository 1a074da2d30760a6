# ------------------------------------------------------------------
# rules.test   Cases for the layout rule measurement
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set rules  [file join $here .. layout rules.py]
set work   [file join $here .. build rules_cases]
file mkdir $work

# Runs the measurement on a written case; returns the exit code and the
# rule names of the violations
proc measure_case {name} {
    global python rules work here
    set gds [file join $work $name.gds]
    exec $python [file join $here layout_case.py] $name $gds
    return [measure_file $gds]
}

proc measure_file {gds} {
    global python rules
    set code [catch {exec $python $rules $gds 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set found {}
    foreach line [split $output \n] {
        if {$line ne "" && ![string match rules:* $line] && ![string match "child process*" $line]} {
            lappend found [lindex $line 0]
        }
    }
    return [list $code $found]
}

# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------

test tie-1 {tie at 19 um passes} -body {
    measure_case tie_19
} -result {0 {}}

test tie-2 {tie at 21 um fails} -body {
    measure_case tie_21
} -result {1 LU.b}

test tie-3 {tie at 19 um on the other side passes} -body {
    measure_case tie_19_left
} -result {0 {}}

test tie-4 {tie at 21 um on the other side fails} -body {
    measure_case tie_21_left
} -result {1 LU.b}

test tie-5 {a p+ area in a well is no tie} -body {
    measure_case tie_in_well
} -result {1 LU.b}

test tie-6 {N+ in a well needs no tie} -body {
    measure_case nplus_in_well
} -result {0 {}}

# ------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------

test wide-1 {0.23 um beside a wide Metal2 line over 2 um fails} -body {
    measure_case m2_023
} -result {1 Metal2}

test wide-2 {0.25 um beside a wide Metal2 line passes} -body {
    measure_case m2_025
} -result {0 {}}

test wide-3 {0.23 um fails with the neighbour below and drawn first} -body {
    measure_case m2_023_swapped
} -result {1 Metal2}

test wide-4 {0.25 um passes with the neighbour below and drawn first} -body {
    measure_case m2_025_swapped
} -result {0 {}}

test wide-5 {a run of 0.8 um passes} -body {
    measure_case m2_short_run
} -result {0 {}}

test wide-6 {a line of 0.38 um is not wide} -body {
    measure_case m2_narrow
} -result {0 {}}

test wide-7 {0.21 um beside a wide Metal1 line fails} -body {
    measure_case m1_021
} -result {1 Metal1}

test wide-8 {0.23 um beside a wide Metal1 line passes} -body {
    measure_case m1_023
} -result {0 {}}

test wide-9 {0.5 um beside a Metal2 line over 10 um wide and 12 um long fails} -body {
    measure_case m2_wide_050
} -result {1 Metal2}

test wide-10 {0.65 um there passes} -body {
    measure_case m2_wide_065
} -result {0 {}}

test wide-11 {4 um beside a wide TopMetal2 line over 60 um fails} -body {
    measure_case tm2_4
} -result {1 TopMetal2}

test wide-12 {6 um there passes} -body {
    measure_case tm2_6
} -result {0 {}}

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

test input-1 {missing GDS fails} -body {
    measure_file [file join $work absent.gds]
} -result {2 {}}

test input-2 {unreadable GDS fails} -body {
    measure_file [file join $here cases garbled_run.log]
} -result {2 {}}

cleanupTests
