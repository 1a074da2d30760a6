# ------------------------------------------------------------------
# logic.test   Cases for the logic and flow readers
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]

proc case {name} { file join $::here cases $name }

# ------------------------------------------------------------------
# Simulation logs
# ------------------------------------------------------------------

test simulation-1 {counts of a passing testbench} -body {
    logic::read_simulation [case logic_bench_pass.log] {checks failures}
} -result {checks 146 failures 0}

test simulation-2 {failures are counted, not taken as a pass} -body {
    dict get [logic::read_simulation [case logic_bench_fail.log] {checks failures}] failures
} -result 12

test simulation-3 {unknown outputs of a reset test} -body {
    dict get [logic::read_simulation [case logic_reset_unknown.log] {samples unknown_outputs}] unknown_outputs
} -result 2

test simulation-4 {missing log fails} -body {
    logic::read_simulation [case logic_absent.log] {failures}
} -returnCodes error -match glob -result {no simulation log at *}

test simulation-5 {log cut before its counts fails} -body {
    logic::read_simulation [case logic_bench_cut.log] {checks failures}
} -returnCodes error -match glob -result {no checks in *}

test simulation-6 {garbled count fails} -body {
    logic::read_simulation [case logic_bench_garbled.log] {checks failures}
} -returnCodes error -match glob -result {failures is not a count in *: l2}

test simulation-7 {negative count fails} -body {
    logic::read_simulation [case logic_bench_negative.log] {checks failures}
} -returnCodes error -match glob -result {failures is not a count in *: -3}

test simulation-8 {count printed twice fails} -body {
    logic::read_simulation [case logic_bench_twice.log] {checks failures}
} -returnCodes error -match glob -result {failures printed 2 times in *}

test simulation-9 {simulator error fails beside a clean count} -body {
    logic::read_simulation [case logic_bench_vvp_error.log] {checks failures}
} -returnCodes error -match glob -result {simulation error in *: VVP ERROR: *}

# ------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------

test slack-1 {setup and hold of one corner} -body {
    logic::read_slack [case flow_timing_slow.rpt]
} -result {setup 6.7620 hold 0.3703}

test slack-2 {negative slack keeps its sign} -body {
    logic::read_slack [case flow_timing_negative.rpt]
} -result {setup -0.4210 hold 0.0312}

test slack-3 {missing report fails} -body {
    logic::read_slack [case flow_timing_absent.rpt]
} -returnCodes error -match glob -result {no timing report at *}

test slack-4 {report without its hold line fails} -body {
    logic::read_slack [case flow_timing_cut.rpt]
} -returnCodes error -match glob -result {expected two worst slack lines in *, found 1}

test slack-5 {unconstrained design fails} -body {
    logic::read_slack [case flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {setup slack is not a number in *: INF}

test worst-1 {smallest slack, slow first} -body {
    logic::worst_slack {slow 0.3703 fast 0.1279}
} -result {fast 0.1279}

test worst-2 {smallest slack, fast first} -body {
    logic::worst_slack {fast 0.1279 slow 0.3703}
} -result {fast 0.1279}

test worst-3 {a negative slack wins over a larger positive one} -body {
    logic::worst_slack {slow 6.762 fast -0.4210}
} -result {fast -0.4210}

test worst-4 {the more negative of two} -body {
    logic::worst_slack {slow -2.5 fast -0.5}
} -result {slow -2.5}

test worst-5 {the more negative of two, other order} -body {
    logic::worst_slack {fast -0.5 slow -2.5}
} -result {slow -2.5}

test worst-6 {no corner fails} -body {
    logic::worst_slack {}
} -returnCodes error -match glob -result {worst_slack needs corner and slack pairs*}

test worst-7 {garbled slack fails} -body {
    logic::worst_slack {slow 6.762 fast 0,128}
} -returnCodes error -result {slack at fast is not a number: 0,128}

test worst-8 {slack from both corner reports} -body {
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        set slack [logic::read_slack [case flow_timing_$corner.rpt]]
        lappend setup $corner [dict get $slack setup]
        lappend hold $corner [dict get $slack hold]
    }
    list [logic::worst_slack $setup] [logic::worst_slack $hold]
} -result {{slow 6.7620} {fast 0.1279}}

# ------------------------------------------------------------------
# Routing reports
# ------------------------------------------------------------------

test route-1 {clean report reads zero} -body {
    logic::route_violations [case flow_drc_clean.rpt]
} -result 0

test route-2 {violations are counted} -body {
    logic::route_violations [case flow_drc_violations.rpt]
} -result 3

test route-3 {missing report fails} -body {
    logic::route_violations [case flow_drc_absent.rpt]
} -returnCodes error -match glob -result {no routing DRC report at *}

test route-4 {garbled report fails} -body {
    logic::route_violations [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {unread line in *}

test route-5 {last count of the router's log} -body {
    logic::route_log_violations [case flow_route.log]
} -result 0

test route-6 {log without a count fails} -body {
    logic::route_log_violations [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {no violation count in *}

cleanupTests
