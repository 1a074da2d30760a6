# ------------------------------------------------------------------
# wireloads.tcl   Core wire loads, extracted against typed
# ------------------------------------------------------------------

# Usage: tclsh layout/wireloads.tcl EXTRACTED_DIR CORE_LEVEL.spice
#
# Prints each net's load between blocks from the extraction of the core
# and of its leaves, beside the load typed in the core level, and exits
# 1 when a typed load has drifted from the extraction.

source [file join [file dirname [info script]] .. tcl wireload.tcl]

if {$argc != 2} {
    puts stderr "usage: wireloads.tcl EXTRACTED_DIR CORE_LEVEL.spice"
    exit 2
}
lassign $argv extracted level

# Leaf ports and the core nets they join
set leaves {
    discrat_iref     {VBP VBP VBN VBN}
    discrat_mirror   {VBP VBP VBN VBN OUT SENSE}
    discrat_switch   {DISCH DISCH MODE MODE TEST TEST SENSE SENSE CX CX CREF CREF CCHK CCHK}
    discrat_detector {VBP VBP VBN VBN SENSE SENSE DISCH DISCH PULSE PULSE}
    discrat_caparray {CREF CREF CCHK CCHK}
}
set nets {SENSE VBP VBN DISCH MODE TEST CX PULSE CREF CCHK}

if {[catch {
    set parts {}
    foreach {leaf ports} $leaves {
        lappend parts [list [file join $extracted $leaf.spice] $ports]
    }
    set found [wireload::between_blocks [file join $extracted discrat_core.spice] $parts $nets]
    set typed [wireload::typed $level]
} message]} {
    puts stderr "wireloads: $message"
    exit 2
}

puts [format "%-8s %10s %10s" net extracted typed]
foreach net $nets {
    set given [expr {[dict exists $typed $net] ? [format %.1f [dict get $typed $net]] : "-"}]
    puts [format "%-8s %10.1f %10s" $net [dict get $found $net] $given]
}

set drifted [wireload::drifted $typed $found]
if {[llength $drifted]} {
    puts "wireloads: typed loads off the extraction on [join $drifted {, }]"
    exit 1
}
puts "wireloads: every typed load within 10% or 2 fF of the extraction"
