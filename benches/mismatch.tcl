# ------------------------------------------------------------------
# mismatch.tcl   Test-mode ratio of one sample and its twin
# ------------------------------------------------------------------

# The twin loads the same corner without the kit's mismatch sections, so the
# two ratios differ by this sample's draw alone.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl files.tcl]
namespace import files::*

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

set folder  $env(SIGNOFF_DIR)
set header  [slurp $env(SIGNOFF_HEADER)]
set fixture [string map [list {$ROOT} $root] [slurp [file join $root benches fixture.spice]]]
set pulses  [slurp [file join $root benches pulses.ctl]]

set twin_header [regsub -all {(\.lib\s+\S+\s+\w+)_mismatch} $header {\1}]
if {$twin_header eq $header && $env(SIGNOFF_SEED) ne ""} {
    error "the sample's header names no mismatch section to remove"
}

set ratios {}
foreach name {sample twin} models [list $header $twin_header] {
    set deck "Discrat test-mode ratio, $name\n$models\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".param supply = {vdd}\n$fixture\n.param testpin = 1\n"
    append deck ".save v(disch) v(pulse) v(half)\n"
    append deck ".control\nset run_cx = ( 4p 4p )\nset run_mode = ( 0 1 )\n$pulses\n.endc\n.end\n"
    spill [file join $folder $name.sp] $deck

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        error "ngspice failed on the $name deck: $message"
    }
    lassign [measure::require [measure::read_figures $log] {width1 width2}] check reference
    lappend ratios [expr {$check / $reference}]
    puts "ratio_$name = [lindex $ratios end]"
}

# ------------------------------------------------------------------
# Array offset
# ------------------------------------------------------------------

# The drawn array's CCHK/CREF error against 4/9 sits in the twin as
# well as the sample, so it would cancel. The array deck measures it
# on the twin's models, and the twin is moved to an exact 4/9 before
# the sample is compared with it.
set array [split [slurp [file join $root benches array.sp]] \n]
set deck "Discrat array offset\n$twin_header\n.include $env(SIGNOFF_NETLIST)\n"
append deck [join [lrange $array 1 end] \n]
spill [file join $folder array.sp] $deck

set log [file join $folder array.log]
if {[catch {exec ngspice -b [file join $folder array.sp] > $log 2>@1} message]} {
    error "ngspice failed on the array deck: $message"
}
set offset [lindex [measure::require [measure::read_figures $log] test_offset_pct] 0]
puts "array_offset_pct = $offset"

set reference [expr {[lindex $ratios 1] / (1.0 + $offset / 100.0)}]
puts "test_error_pct = [measure::worst_deviation [lrange $ratios 0 0] $reference]"
