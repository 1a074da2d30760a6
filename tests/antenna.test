# ------------------------------------------------------------------
# antenna.test   Cases for the antenna report reader
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl antenna.tcl]

proc case {name} { file join $::here cases $name }

test antenna-1 {clean report reads zero} -body {
    antenna::violations [case antenna_clean.lyrdb] discrat_core
} -result 0

test antenna-2 {two items read two} -body {
    antenna::violations [case antenna_two.lyrdb] discrat_core
} -result 2

test antenna-3 {missing report fails} -body {
    antenna::violations [case antenna_absent.lyrdb] discrat_core
} -returnCodes error -match glob -result {no antenna report at *}

test antenna-4 {report cut short fails} -body {
    antenna::violations [case antenna_cut.lyrdb] discrat_core
} -returnCodes error -result {antenna report antenna_cut.lyrdb is not a whole report database}

test antenna-5 {report of the main deck fails} -body {
    antenna::violations [case antenna_main_deck.lyrdb] discrat_core
} -returnCodes error -result {antenna report antenna_main_deck.lyrdb does not come from the antenna deck}

test antenna-6 {report of another cell fails} -body {
    antenna::violations [case antenna_other_cell.lyrdb] discrat_core
} -returnCodes error -result {antenna report antenna_other_cell.lyrdb is not for discrat_core}

cleanupTests
