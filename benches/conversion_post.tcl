# ------------------------------------------------------------------
# conversion_post.tcl   Counted ratio against pulse widths and capacitors
# ------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {done1_error done2_error}] first_error error
if {$first_error || $error} {
    error "the conversions ended with ERROR $first_error and $error"
}
lassign [measure::require $figures {done2_nx done2_nref tx_us tref_us cx_pf first_tx_us first_tref_us}] \
    nx nref tx tref cx first_tx first_tref
lassign [measure::require $figures {current_ua conversion_us}] current time
if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set, so the conversion has no energy"
}

set cx     [expr {$cx * 1e-12}]
set offset [measure::ratio_error $nx $nref $cx]
set common [measure::common_capacitance [expr {$tx / $tref}] [expr {$cx + 0.5e-12}] 9e-12]

puts "ratio = [expr {double($nx) / $nref}]"
puts "count_error_pct = [measure::count_error $nx $nref $tx $tref]"
puts "ratio_offset_pct = $offset"
puts "ratio_error_pct = [expr {abs($offset)}]"
puts "common_pf = [expr {$common * 1e12}]"
puts "energy_pj = [measure::energy $current $env(SIGNOFF_VDD) $time]"
puts "first_conversion_pct = [measure::worst_deviation [list [expr {$first_tx / $first_tref}]] [expr {$tx / $tref}]]"
