# ------------------------------------------------------------------
# wireload.tcl   Wire loads between blocks from extracted netlists
# ------------------------------------------------------------------

package provide discrat::wireload 1.0

namespace eval wireload {}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

proc wireload::read_text {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # SPICE continuation lines
    return [string map [list "\n+" " "] $text]
}

# SPICE value with an optional scale suffix, in farads
proc wireload::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        error "not a capacitance: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Capacitance in fF that the wiring capacitors (Cw...) of an extracted
# netlist put on each net, a capacitor between two nets counting on both.
# Net names are taken in upper case, as SPICE ignores case and Magic
# writes labelled inner nets in lower case.
proc wireload::net_capacitance {path} {
    set loads [dict create]
    set seen 0
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^\s*(cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name first second amount]} {
            continue
        }
        set femto [expr {[value $amount] * 1e15}]
        foreach net [list [string toupper $first] [string toupper $second]] {
            set before [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
            dict set loads $net [expr {$before + $femto}]
        }
        incr seen
    }
    if {!$seen} {
        error "no wiring capacitors in $path"
    }
    return $loads
}

# ------------------------------------------------------------------
# Loads between blocks
# ------------------------------------------------------------------

# The core's load on each net less what the leaves' own extractions put
# on their ports joined to it. leaves is a list of {path {port net ...}}.
proc wireload::between_blocks {core leaves nets} {
    set total [net_capacitance $core]
    set loads [dict create]
    foreach net $nets {
        if {![dict exists $total $net]} {
            error "net $net has no wiring in $core"
        }
        dict set loads $net [dict get $total $net]
    }
    foreach leaf $leaves {
        lassign $leaf path ports
        set own [net_capacitance $path]
        foreach {port net} $ports {
            if {![dict exists $loads $net]} {
                continue
            }
            set part [expr {[dict exists $own $port] ? [dict get $own $port] : 0.0}]
            dict set loads $net [expr {[dict get $loads $net] - $part}]
        }
    }
    return $loads
}

# Wire loads typed in a netlist as "xwNAME NET VSS cparasitic c=VALUE"
proc wireload::typed {path} {
    set loads [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*xw\S*\s+(\S+)\s+\S+\s+cparasitic\s+c\s*=\s*(\S+)} $line -> net amount]} {
            dict set loads [string toupper $net] [expr {[value $amount] * 1e15}]
        }
    }
    if {![dict size $loads]} {
        error "no typed wire loads in $path"
    }
    return $loads
}

# Nets whose typed load differs from the extracted one by more than
# the larger of tolerance (a fraction) and floor (fF), or is missing
proc wireload::drifted {typed extracted {tolerance 0.1} {floor 2.0}} {
    set found {}
    dict for {net amount} $extracted {
        if {![dict exists $typed $net]} {
            lappend found $net
            continue
        }
        set allowed [expr {max($floor, $tolerance * abs($amount))}]
        if {abs([dict get $typed $net] - $amount) > $allowed} {
            lappend found $net
        }
    }
    return $found
}
