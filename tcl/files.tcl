# ------------------------------------------------------------------
# files.tcl   Whole-file read and write for the bench scripts
# ------------------------------------------------------------------

package provide discrat::files 1.0

namespace eval files {
    namespace export slurp spill
}

proc files::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
