# ------------------------------------------------------------------
# drift_post.tcl   Ratio drift over three operating points
# ------------------------------------------------------------------

# Arguments: a name for each point's ratio; the middle point is the reference.
source [file join [file dirname [info script]] .. tcl measure.tcl]

set names $argv
if {[llength $names] != 3} {
    error "usage: drift_post.tcl LOW_NAME MIDDLE_NAME HIGH_NAME"
}
set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]

set ratios {}
foreach {transducer_name reference_name} {width1 width2 width3 width4 width5 width6} name $names {
    lassign [measure::require $figures [list $transducer_name $reference_name]] transducer reference
    lappend ratios [expr {$transducer / $reference}]
    puts "$name = [lindex $ratios end]"
}
puts "drift_pct = [measure::drift $ratios [lindex $ratios 1]]"
