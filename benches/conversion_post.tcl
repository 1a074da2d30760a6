# ------------------------------------------------------------------
# conversion_post.tcl   Counted ratio against pulse widths and capacitors
# ------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {done_flag error_flag}] done error
if {$done < 0.5 || $error > 0.5} {
    error "the conversion ended with DONE $done and ERROR $error"
}
lassign [measure::require $figures {nx nref tx_us tref_us cx_pf}] nx nref tx tref cx

set cx     [expr {$cx * 1e-12}]
set offset [measure::ratio_error $nx $nref $cx]
set common [measure::common_capacitance [expr {$tx / $tref}] [expr {$cx + 0.5e-12}] 9e-12]

puts "ratio = [expr {double($nx) / $nref}]"
puts "count_error_pct = [measure::count_error $nx $nref $tx $tref]"
puts "ratio_offset_pct = $offset"
puts "ratio_error_pct = [expr {abs($offset)}]"
puts "common_pf = [expr {$common * 1e12}]"
