# ------------------------------------------------------------------
# flow.tcl   OpenROAD flow of discrat_ctrl, slack and routing DRC
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]

set work    [file join $root build flow]
set config  [file join $root flow config.mk]
set results [file join $work results ihp-sg13g2 discrat_ctrl base]
set reports [file join $work reports ihp-sg13g2 discrat_ctrl base]
set logs    [file join $work logs ihp-sg13g2 discrat_ctrl base]
set cores   2

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the OpenROAD flow"
    exit 1
}

# Stock flow to detailed routing
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
puts "flow: synthesis to detailed routing, log in $log"
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
        NUM_CORES=$cores route >& $log
}]} {
    puts stderr "flow: the OpenROAD flow failed, see $log"
    exit 1
}

# Timing at each corner
# Every corner has its own openroad session with one Liberty loaded,
# so that no clock latency of one corner mixes into the other.
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners [dict create \
    slow [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]]
set rules [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]

set setup {}
set hold  {}
dict for {corner library} $corners {
    set script [file join $work timing_$corner.tcl]
    set report [file join $work timing_$corner.rpt]
    set channel [open $script w]
    puts $channel [string map [list @LIB@ $library @ODB@ [file join $results 5_route.odb] \
        @SDC@ [file join $root flow constraint.sdc] @RULES@ $rules \
        @SPEF@ [file join $work $corner.spef] @REPORT@ $report] {
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4 > @REPORT@
report_checks -path_delay min -format full_clock_expanded -digits 4 >> @REPORT@
report_worst_slack -max -digits 4 >> @REPORT@
report_worst_slack -min -digits 4 >> @REPORT@
}]
    close $channel

    if {[catch {exec openroad -exit -no_init -threads 1 $script >& [file join $work timing_$corner.log]}]} {
        puts stderr "flow: timing at $corner failed, see [file join $work timing_$corner.log]"
        exit 1
    }
    if {[catch {logic::read_slack $report} slack]} {
        puts stderr "flow: $slack"
        exit 1
    }
    puts "flow: $corner setup [dict get $slack setup] ns, hold [dict get $slack hold] ns"
    lappend setup $corner [dict get $slack setup]
    lappend hold  $corner [dict get $slack hold]
}

# Figures
if {[catch {
    set setup_worst [logic::worst_slack $setup]
    set hold_worst  [logic::worst_slack $hold]
    set violations  [logic::route_violations [file join $reports 5_route_drc.rpt]]
    set logged      [logic::route_log_violations [file join $logs 5_2_route.log]]
    if {$violations != $logged} {
        error "the DRC report lists $violations violations and the router's log $logged"
    }
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "setup_slack_ns = [lindex $setup_worst 1]"
puts "hold_slack_ns = [lindex $hold_worst 1]"
puts "drc_violations = $violations"
puts "flow: worst setup at [lindex $setup_worst 0], worst hold at [lindex $hold_worst 0]"
