# ------------------------------------------------------------------
# linearity_post.tcl   Nonlinearity and span from the pulse widths
# ------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
set widths  [measure::require $figures {width1 width2 width3 width4 width5}]
lassign [measure::require $figures width6] reference

set capacitances {7.82 8.8125 9.805 10.7975 11.79}
set ratios [lmap width $widths {expr {$width / $reference}}]

puts "nonlinearity_pct = [measure::nonlinearity $capacitances $ratios]"
puts "span_us = [measure::span $widths]"
