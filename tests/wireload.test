# ------------------------------------------------------------------
# wireload.test   Cases for the wire load procedures
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl wireload.tcl]

proc case {name} { file join $::here cases $name }

proc rounded {loads} {
    set result {}
    foreach net [lsort [dict keys $loads]] {
        lappend result $net [format %.2f [dict get $loads $net]]
    }
    return $result
}

test wireload-1 {capacitance on each net, both ends counted} -body {
    rounded [wireload::net_capacitance [case core_extracted.spice]]
} -result {CX 8.00 DISCH 1.50 PULSE 1.50 SENSE 32.00 VBP 14.50 VSS 50.50}

test wireload-2 {leaf ports are taken off the core's nets} -body {
    rounded [wireload::between_blocks [case core_extracted.spice] \
        [list [list [case mirror_extracted.spice] {OUT SENSE VBP VBP}]] {SENSE VBP CX}]
} -result {CX 8.00 SENSE 27.00 VBP 12.00}

test wireload-3 {a leaf's port joined to another net is not taken off} -body {
    rounded [wireload::between_blocks [case core_extracted.spice] \
        [list [list [case mirror_extracted.spice] {OUT CX}]] {SENSE CX}]
} -result {CX 3.00 SENSE 32.00}

test wireload-11 {net names in either case are one net} -body {
    rounded [wireload::net_capacitance [file join $::here cases core_lower_case.spice]]
} -result {SENSE 5.00 VSS 5.00}

test wireload-4 {typed loads with scale suffixes} -body {
    rounded [wireload::typed [case core_typed.spice]]
} -result {CX 20.00 SENSE 27.00 VBP 10.00}

test wireload-5 {drift beyond 10 percent or 2 fF, and a missing net} -body {
    wireload::drifted {SENSE 27.0 VBP 10.0 CX 20.0} {SENSE 29.5 VBP 12.5 CX 8.0 PULSE 1.0}
} -result {VBP CX PULSE}

test wireload-6 {drift either way} -body {
    list [wireload::drifted {SENSE 30.0} {SENSE 20.0}] [wireload::drifted {SENSE 20.0} {SENSE 30.0}]
} -result {SENSE SENSE}

test wireload-7 {missing netlist fails} -body {
    wireload::net_capacitance [case absent.spice]
} -returnCodes error -match glob -result {no netlist at *}

test wireload-8 {netlist without wiring fails} -body {
    wireload::net_capacitance [case no_wiring.spice]
} -returnCodes error -match glob -result {no wiring capacitors in *}

test wireload-9 {garbled value fails} -body {
    wireload::value 3x5f
} -returnCodes error -result {not a capacitance: 3x5f}

test wireload-10 {net absent from the core fails} -body {
    wireload::between_blocks [case core_extracted.spice] {} {SENSE CREF}
} -returnCodes error -match glob -result {net CREF has no wiring in *}

# The noise deck places the leaves itself, so it carries its own copy
test wireload-11 {noise deck carries the core's wire loads} -body {
    set root [file join [file dirname [info script]] ..]
    string equal [wireload::typed [file join $root benches noise.sp]] \
        [wireload::typed [file join $root spice discrat_core.spice]]
} -result 1

cleanupTests
