# ------------------------------------------------------------------
# antenna.tcl   Violations in the kit's antenna report
# ------------------------------------------------------------------

package provide discrat::antenna 1.0

source [file join [file dirname [info script]] files.tcl]

namespace eval antenna {
    namespace export violations
}

# Items of a KLayout report database written by the kit's antenna
# deck for one top cell. A report from another deck or cell, or one cut
# short, fails rather than reading as clean.
proc antenna::violations {path topcell} {
    if {![file exists $path]} {
        error "no antenna report at $path"
    }
    set text [files::slurp $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "antenna report [file tail $path] is not a whole report database"
    }
    if {![regexp {<generator>[^<]*antenna\.drc[^<]*</generator>} $text]} {
        error "antenna report [file tail $path] does not come from the antenna deck"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> cell] || $cell ne $topcell} {
        error "antenna report [file tail $path] is not for $topcell"
    }
    if {![regexp {<categories>.*Ant\.[a-z]} $text]} {
        error "antenna report [file tail $path] names no antenna rule"
    }
    regexp -all {<item>} $text
}
