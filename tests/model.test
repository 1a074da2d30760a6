# ------------------------------------------------------------------
# model.test   Cases for the model extraction and code figures
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

# tests/all.tcl sources every file into one interpreter, so the names
# here are kept clear of its own (here, log).
set model_root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $model_root tests cases]
source [file join $model_root tcl model.tcl]

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }
proc close_to {a b {fraction 1e-9}} { expr {abs($a - $b) <= $fraction * abs($b)} }

proc wave {name} {
    global cases
    return [model::read_columns [file join $cases $name]]
}

# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

test columns-1 {vectors by name, scale first} -body {
    set waves [wave model_wave.txt]
    list [dict keys $waves] [expr {[lindex [dict get $waves v(sense)] 3]}] [llength [dict get $waves time]]
} -result {{time v(sense) i(vsense) v(pulse)} 0.3 11}

test columns-2 {missing file fails} -body {
    wave model_absent.txt
} -returnCodes error -match glob -result {no waveform file at *}

test columns-3 {ragged row fails} -body {
    wave model_wave_ragged.txt
} -returnCodes error -match glob -result {*line 6 has 3 fields, not 4}

test columns-4 {garbled number fails} -body {
    wave model_wave_garbled.txt
} -returnCodes error -match glob -result {*line 5: not a number: 3.00000O0000e-01}

test columns-5 {file without vector names fails} -body {
    wave model_wave_bare.txt
} -returnCodes error -match glob -result {no vector names in *}

test columns-6 {absent vector is named} -body {
    model::read_columns [file join $cases model_wave.txt] {time v(half)}
} -returnCodes error -match glob -result {*has no vector v(half)}

# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

test crossing-1 {falling and rising edges of a pulse} -body {
    set waves [wave model_wave.txt]
    set times [dict get $waves time]
    set pulse [dict get $waves v(pulse)]
    list [near [model::crossing $times $pulse 0.6 rise] 0.05e-6 1e-15] \
         [near [model::crossing $times $pulse 0.6 fall] 0.65e-6 1e-15]
} -result {1 1}

test crossing-2 {a ramp of twice the slope crosses in half the time} -body {
    list [model::crossing {0 1 2} {0 2 4} 1.0 rise] [model::crossing {0 1 2} {0 1 2} 1.0 rise]
} -result {0.5 1.0}

test crossing-3 {the first crossing after the given time} -body {
    model::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.5
} -result 2.5

test crossing-4 {a rise is not a fall} -body {
    model::crossing {0 1 2} {2 1 0} 0.5 rise
} -returnCodes error -result {no rise through 0.5 after -inf}

test crossing-5 {unknown direction fails} -body {
    model::crossing {0 1 2} {0 1 2} 0.5 up
} -returnCodes error -result {direction must be rise or fall, not up}

test value-1 {interpolated between samples} -body {
    list [model::value_at {0 1 2} {0 10 30} 1.5] [model::value_at {0 1 2} {0 10 30} 1]
} -result {20.0 10.0}

test value-2 {time outside the waveform fails} -body {
    model::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -result {time 2.5 lies outside the waveform}

# ------------------------------------------------------------------
# Charge and capacitance
# ------------------------------------------------------------------

test charge-1 {2 nA while SENSE ramps 0.2 to 0.7 V at 1 V/us} -body {
    set waves [wave model_wave.txt]
    set current [lmap value [dict get $waves i(vsense)] {expr {-$value}}]
    close_to [model::window_charge [dict get $waves time] [dict get $waves v(sense)] $current 0.2 0.7] 1e-15
} -result 1

test charge-2 {current rising with time, and its sign} -body {
    set times {0 1 2 3 4 5}
    list [close_to [model::window_charge $times $times $times 1.5 3.5] 5.0] \
         [close_to [model::window_charge $times $times [lmap t $times {expr {-$t}}] 1.5 3.5] -5.0]
} -result {1 1}

test charge-3 {empty window fails} -body {
    model::window_charge {0 1 2} {0 1 2} {1 1 1} 1.5 1.0
} -returnCodes error -result {window 1.5 to 1.0 is empty}

test charge-4 {window beyond the ramp fails} -body {
    model::window_charge {0 1 2} {0 1 2} {1 1 1} 0.5 3.0
} -returnCodes error -match glob -result {no rise through 3.0*}

test ramps-1 {1 pF over 0.4 V under 100 nA of DC, either rate first} -body {
    # Charge at each rate is C dV plus 40 nV A of DC integral over the rate
    set slow [expr {0.4e-12 + 4e-8 / 25e3}]
    set fast [expr {0.4e-12 + 4e-8 / 50e3}]
    list [close_to [model::ramp_charge 25e3 $slow 50e3 $fast] 0.4e-12 1e-9] \
         [close_to [model::ramp_charge 50e3 $fast 25e3 $slow] 0.4e-12 1e-9]
} -result {1 1}

test ramps-2 {equal rates fail} -body {
    model::ramp_charge 25e3 1e-12 25e3 1e-12
} -returnCodes error -result {two equal ramp rates cannot remove a DC current}

test ramps-3 {a rate that is not positive fails} -body {
    model::ramp_charge 0 1e-12 25e3 1e-12
} -returnCodes error -result {ramp rates must be positive: 0 25e3}

# ------------------------------------------------------------------
# Current table
# ------------------------------------------------------------------

test interpolate-1 {inside and past both ends} -body {
    list [model::interpolate {0 1 2} {10 20 40} 1.5] \
         [model::interpolate {0 1 2} {10 20 40} 3] \
         [model::interpolate {0 1 2} {10 20 40} -1]
} -result {30.0 60.0 0.0}

test current-1 {flat table gives its current} -body {
    close_to [model::effective_current {0 1} {1e-7 1e-7} 0.0 0.4] 1e-7
} -result 1

test current-2 {current falling to half over 1 V} -body {
    # 0.8 V over the integral of dV / (100 nA (1 - V / 2)), which is -ln(0.6) / 50 nA
    close_to [model::effective_current {0 1} {1e-7 0.5e-7} 0.0 0.8] 7.830459e-8 1e-6
} -result 1

test current-3 {a table that reaches zero fails} -body {
    model::effective_current {0 1} {1e-7 -1e-7} 0.0 0.8
} -returnCodes error -match glob -result {current table reaches *}

# ------------------------------------------------------------------
# Model equation and parameter file
# ------------------------------------------------------------------

test width-1 {each mode charges its own capacitor} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    list [close_to [model::pulse_width $parameters x 10e-12] 39.999e-6] \
         [close_to [model::pulse_width $parameters ref] 35.999e-6] \
         [close_to [model::pulse_width $parameters chk] 15.999e-6]
} -result {1 1 1}

test width-2 {delay, wiring and CP add to the width} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    dict set parameters cp 0.1e-12
    dict set parameters cw_cx 0.5e-12
    dict set parameters delay_s {1e-7 1e-7}
    close_to [model::pulse_width $parameters x 10e-12] [expr {42.4e-6 + 1e-7 - 1e-9}]
} -result 1

test width-3 {unknown mode fails} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    model::pulse_width $parameters cx 10e-12
} -returnCodes error -result {mode must be x, ref or chk, not cx}

test parameters-1 {written file reads back} -body {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    file mkdir [file join $model_root build tests]
    set path [file join $model_root build tests model_written.txt]
    set channel [open $path w]
    puts -nonewline $channel [model::format_parameters $parameters {{Written by the model tests}}]
    close $channel
    set again [model::read_parameters $path]
    list [dict get $again cref] [dict get $again current_v] [dict get $again delay_s] [dict get $again rise_delay]
} -result {9e-12 {0 1} {0 0} 1e-09}

test parameters-2 {missing parameter is named} -body {
    model::read_parameters [file join $cases model_parameters_short.txt]
} -returnCodes error -match glob -result {*lacks rise_delay}

test parameters-3 {garbled number fails} -body {
    model::read_parameters [file join $cases model_parameters_garbled.txt]
} -returnCodes error -match glob -result {*line 9: not a number: 9e-1Z}

test parameters-4 {missing file fails} -body {
    model::read_parameters [file join $cases model_absent.txt]
} -returnCodes error -match glob -result {no parameter file at *}

test parameters-5 {a waveform is not a parameter file} -body {
    model::read_parameters [file join $cases model_wave.txt]
} -returnCodes error -match glob -result {*line 1 is not a parameter*}

test parameters-6 {a missing scalar cannot be written} -body {
    model::format_parameters [dict create vth 0.4]
} -returnCodes error -result {parameter v_start is missing}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

test line-1 {least-squares line through exact points} -body {
    model::least_squares {0 1 2 3 4} {1 3 5 7 9}
} -result {2.0 1.0}

test line-2 {equal abscissae fail} -body {
    model::least_squares {2 2 2} {1 2 3}
} -returnCodes error -result {least_squares: every abscissa is equal}

test inl-1 {straight codes read zero} -body {
    model::code_nonlinearity {0 1 2 3 4} {1 3 5 7 9}
} -result 0.0

test inl-2 {a step of one code at the middle reads 0.8, up or down} -body {
    list [near [model::code_nonlinearity {0 1 2 3 4} {1 3 6 7 9}] 0.8] \
         [near [model::code_nonlinearity {0 1 2 3 4} {1 3 4 7 9}] 0.8]
} -result {1 1}

test inl-3 {twice the step reads twice} -body {
    near [model::code_nonlinearity {0 1 2 3 4} {1 3 7 7 9}] 1.6
} -result 1

test inl-4 {worst of two steps, either order} -body {
    list [near [model::code_nonlinearity {0 1 2 3 4} {1 4 5 7.5 9}] 0.65] \
         [near [model::code_nonlinearity {0 1 2 3 4} {1 3.5 5 8 9}] 0.65]
} -result {1 1}

test inl-5 {too few points fail} -body {
    model::code_nonlinearity {0 1} {0 1}
} -returnCodes error -match glob -result {code_nonlinearity needs at least 3*}

test codes-1 {ratios in LSBs of a 10-bit span} -body {
    model::codes {1.0 1.5 2.0} 1.0 2.0
} -result {0.0 512.0 1024.0}

test codes-2 {zero span fails} -body {
    model::codes {1.0 1.5} 1.0 1.0
} -returnCodes error -result {codes: the span is zero}

test missing-1 {a skipped code is found} -body {
    model::missing_codes {0.2 1.7 2.1 4.9 5 6.3 7.99} 3
} -result 3

test missing-2 {every code seen} -body {
    model::missing_codes {0 1.5 2 3.99 4.2 5 6 7.5} 3
} -result {}

test agreement-1 {one part in a thousand either way} -body {
    list [near [model::agreement 1.001 1.0] 0.1 1e-12] [near [model::agreement 0.999 1.0] 0.1 1e-12]
} -result {1 1}

test agreement-2 {a factor of two reads 100 percent} -body {
    near [model::agreement 2.0 1.0] 100.0
} -result 1

test agreement-3 {a ratio that is not positive fails} -body {
    model::agreement 1.0 0
} -returnCodes error -result {ratios must be positive: 1.0 0}

test bend-1 {departure from the end-point line, either side} -body {
    list [near [model::bend {1 2 3 4 5} {0 1.5 2 3.2 4}] 0.5] \
         [near [model::bend {1 2 3 4 5} {0 1.2 2 3.5 4}] 0.5] \
         [near [model::bend {1 2 3} {0 0.5 2}] 0.5]
} -result {1 1 1}

test bend-2 {end points on one abscissa fail} -body {
    model::bend {1 2 1} {0 1 2}
} -returnCodes error -result {bend: end points share an abscissa}

# ------------------------------------------------------------------
# Conversion logs
# ------------------------------------------------------------------

test conversions-1 {counts and widths by conversion} -body {
    set conversions [model::read_conversions [file join $cases model_conversions.log] 3]
    list [llength $conversions] [dict get [lindex $conversions 1] nx] [dict get [lindex $conversions end] width_x_ns]
} -result {3 3950 47023.0260}

test conversions-2 {a conversion with ERROR fails} -body {
    model::read_conversions [file join $cases model_conversions_error.log]
} -returnCodes error -result {conversion 2 at 9.805000 pF ended with ERROR}

test conversions-3 {garbled count fails} -body {
    model::read_conversions [file join $cases model_conversions_garbled.log]
} -returnCodes error -match glob -result {unreadable conversion line: conversion 2 *}

test conversions-4 {too few conversions fail} -body {
    model::read_conversions [file join $cases model_conversions.log] 64
} -returnCodes error -match glob -result {3 conversions in *, not 64}

test conversions-5 {a log without conversions fails} -body {
    model::read_conversions [file join $cases model_wave.txt]
} -returnCodes error -match glob -result {no conversions in *}

# ------------------------------------------------------------------
# Controller and model in Icarus
# ------------------------------------------------------------------

# The runner's output goes to build/model_test and is read back as the
# bench reads it.
proc runner {arguments} {
    global model_root
    set folder [file join $model_root build model_test]
    file mkdir $folder
    set image [file join $folder discrat_model_tb.vvp]
    exec iverilog -g2012 -o $image {*}[lmap file {rtl/discrat_ctrl.sv model/discrat_model.sv model/discrat_model_tb.sv} {
        file join $model_root $file
    }]
    set output [file join $folder runner.log]
    if {[catch {exec vvp -n $image {*}$arguments > $output 2>@1}]} {
        set channel [open $output r]
        set text [read $channel]
        close $channel
        error $text
    }
    return $output
}

test runner-1 {10 pF at 100 nA counts 40 us less the rise, CREF 36 us} -body {
    set output [runner [list +discrat_model=[file join $cases model_parameters.txt] +cx_pf=10]]
    set conversion [lindex [model::read_conversions $output 1] 0]
    list [expr {abs([dict get $conversion nx] - 3999.9) <= 1}] \
         [expr {abs([dict get $conversion nref] - 3599.9) <= 1}] \
         [dict get $conversion width_x_ns] [dict get $conversion width_ref_ns]
} -result {1 1 39999.0000 35999.0000}

test runner-2 {a garbled capacitance file stops the run} -body {
    runner [list +discrat_model=[file join $cases model_parameters.txt] +cx_file=[file join $cases model_wave_garbled.txt]]
} -returnCodes error -match glob -result {*unreadable line*}

test runner-3 {a parameter file that lacks a value stops the run} -body {
    runner [list +discrat_model=[file join $cases model_parameters_short.txt] +cx_pf=10]
} -returnCodes error -match glob -result {*lacks parameters*}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

test bench-1 {the bench fails outside a sign-off run} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $model_root benches model.tcl]
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

cleanupTests
