# ------------------------------------------------------------------
# sweep.tcl   Every code of the span on the model, each corner
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl files.tcl]
namespace import files::*

set corners        {tt slow fast}
set steps_per_code 4
set low_pf         7.82
set high_pf        11.79
set work           [file join $root build sweep]
set report         [file join $root doc sweep.rst]

# ------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------
# Given as CORNER=FILE arguments, or else the newest that a model bench
# run left under build/signoff (signoff run, then signoff sim).
set given [dict create]
foreach argument $argv {
    if {![regexp {^(\w+)=(.+)$} $argument -> corner path]} {
        error "usage: tclsh model/sweep.tcl ?CORNER=PARAMETER_FILE ...?"
    }
    dict set given $corner [file normalize $path]
}

proc parameter_file {corner} {
    global root given
    if {[dict exists $given $corner]} {
        return [dict get $given $corner]
    }
    set found {}
    foreach run {discrat discrat.sim.model} {
        set path [file join $root build signoff $run spec model $corner model_parameters.txt]
        if {[file exists $path]} {
            lappend found [list [file mtime $path] $path]
        }
    }
    if {![llength $found]} {
        error "no model bench run has left parameters for $corner"
    }
    return [lindex [lsort -integer -index 0 $found] end 1]
}

# The run that made a parameter file, from its own comment line
proc made_by {path} {
    if {[regexp -line {^# Run (.+)$} [slurp $path] -> run]} {
        return $run
    }
    return $path
}

# ------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------
file mkdir $work
set image [file join $work discrat_model_tb.vvp]
set sources [lmap file {rtl/discrat_ctrl.sv model/discrat_model.sv model/discrat_model_tb.sv} {file join $root $file}]
exec iverilog -g2012 -o $image {*}$sources 2>@1

set codes_total [expr {1 << 10}]
set points [expr {$steps_per_code * $codes_total + 1}]
set capacitances {}
for {set k 0} {$k < $points} {incr k} {
    lappend capacitances [expr {$low_pf + ($high_pf - $low_pf) * $k / ($points - 1.0)}]
}
spill [file join $work points.txt] [join [lmap c $capacitances {format %.9f $c}] \n]\n

# Two corners run at a time, each vvp writing its own log
set results [dict create]
foreach corner $corners {
    dict set results $corner [dict create corner $corner run "" path "" inl "" missing "" conversions 0 failure ""]
    if {[catch {
        set path [parameter_file $corner]
        dict set results $corner run [made_by $path]
        dict set results $corner path $path
        model::read_parameters $path
    } message]} {
        dict set results $corner failure $message
    }
}

proc finish {corner channel} {
    global results
    if {[catch {close $channel}]} {
        dict set results $corner failure "vvp stopped, see build/sweep/$corner.log"
    }
}

set running {}
foreach corner $corners {
    if {[dict get $results $corner failure] ne ""} {
        continue
    }
    if {[llength $running] == 4} {
        finish {*}[lrange $running 0 1]
        set running [lrange $running 2 end]
    }
    set path [dict get $results $corner path]
    puts "sweep: $corner, $points conversions from [dict get $results $corner run]"
    set log [file join $work $corner.log]
    lappend running $corner [open |[list vvp -n $image +discrat_model=$path +cx_file=[file join $work points.txt] >& $log] w]
}
foreach {corner channel} $running {
    finish $corner $channel
}

set failed 0
foreach corner $corners {
    set result [dict get $results $corner]
    if {[dict get $result failure] eq "" && [catch {
        set conversions [model::read_conversions [file join $work $corner.log] $points]
        set ratios [lmap conversion $conversions {
            expr {double([dict get $conversion nx]) / [dict get $conversion nref]}
        }]
        set first [lindex $conversions 0]
        set last [lindex $conversions end]
        set ratio_low [expr {[dict get $first width_x_ns] / [dict get $first width_ref_ns]}]
        set ratio_high [expr {[dict get $last width_x_ns] / [dict get $last width_ref_ns]}]
        set codes [model::codes $ratios $ratio_low $ratio_high]

        dict set result conversions [llength $conversions]
        dict set result inl [model::code_nonlinearity $capacitances $codes]
        dict set result missing [model::missing_codes $codes]
    } message]} {
        dict set result failure $message
    }
    if {[dict get $result failure] ne ""} {
        incr failed
        puts "sweep: $corner failed: [dict get $result failure]"
    } else {
        puts "sweep: $corner inl [format %.3f [dict get $result inl]] LSB, [llength [dict get $result missing]] missing codes"
    }
    dict set results $corner $result
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
proc row {cells widths} {
    set text "|"
    foreach cell $cells width $widths {
        append text " [format %-*s $width $cell] |"
    }
    return $text\n
}

proc rule {widths character} {
    set text "+"
    foreach width $widths {
        append text "[string repeat $character [expr {$width + 2}]]+"
    }
    return $text\n
}

set heading {Corner {Parameters from} Conversions {Code nonlinearity (LSB)} {Missing codes}}
set rows {}
foreach result [dict values $results] {
    if {[dict get $result failure] ne ""} {
        set inl "failed"
        set missing [dict get $result failure]
    } else {
        set inl [format %.3f [dict get $result inl]]
        set missing [llength [dict get $result missing]]
        if {$missing} {
            append missing " ([join [lrange [dict get $result missing] 0 9] {, }][expr {$missing > 10 ? ", ..." : ""}])"
        }
    }
    set run [dict get $result run]
    lappend rows [list [dict get $result corner] [expr {$run eq "" ? "none" : $run}] [dict get $result conversions] $inl $missing]
}
set widths [lmap cell $heading {string length $cell}]
foreach cells $rows {
    set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
}
set table [rule $widths -][row $heading $widths][rule $widths =]
foreach cells $rows {
    append table [row $cells $widths][rule $widths -]
}

set text ".. ------------------------------------------------------------------
.. sweep.rst   Code sweep on the model, written by make sweep
.. ------------------------------------------------------------------

Discrat code sweep
==================

1. Sweep
--------

The code sweep converts every code of the transducer span with the real-number
model of the analog core and the conversion controller in Icarus. The model
takes its parameters from the model bench at each corner, which extracts them
from block runs of the leaves. Every figure on this page is from the model.

The transducer steps from $low_pf to $high_pf pF in [expr {$points - 1}] equal steps, $steps_per_code to a
code, and each step is one whole conversion with the 100 MHz clock and START
given through the controller's synchroniser. The code is NX/NREF in LSBs of the
span, where 1 LSB is 1/1024 of the difference between the model's analog pulse-width
ratios at $low_pf and $high_pf pF at that corner. Code nonlinearity is the largest
departure of the code from its least-squares line over all steps. A missing code
is a whole code from 0 to 1023 that no step reaches.

2. Results
----------

The table below gives the figures of the last sweep at each corner, with the
model bench run that made the parameters.

$table"
if {$failed} {
    append text "
A corner marked failed has no figure, and the reason stands in its row.
"
}
spill $report $text
puts "sweep: wrote [string range $report [string length $root/] end]"
if {$failed} {
    exit 1
}
