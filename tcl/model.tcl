# ------------------------------------------------------------------
# model.tcl   Model extraction, parameter file and code figures
# ------------------------------------------------------------------

package provide discrat::model 1.0

namespace eval model {
    variable scalars {vth v_start cp cw_cx cw_cref cw_cchk cref cchk rise_delay}
}

proc model::check_numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: not a number: $value"
        }
    }
}

proc model::check_pairs {what xs ys {least 2}} {
    check_numbers $what $xs $least
    check_numbers $what $ys $least
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] abscissae against [llength $ys] values"
    }
}

# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

# Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a
# dict from vector name to list, the scale first.
proc model::read_columns {path {names {}}} {
    if {![file readable $path]} {
        error "no waveform file at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {![llength $header] || [string is double -strict [lindex $header 0]]} {
        error "no vector names in $path"
    }
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    set count [llength $header]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "$path line $row has [llength $line] fields, not $count"
        }
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    if {$row < 3} {
        error "$path holds fewer than two rows"
    }
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path has no vector $name"
        }
    }
    return $columns
}

# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

# Time of the first crossing of level in the given direction (rise or
# fall) at or after the time after, interpolated between samples.
proc model::crossing {times values level direction {after -inf}} {
    check_pairs crossing $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set previous_t ""
    set previous_v ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t >= $after} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_v < $level && $v >= $level}]
            } else {
                set crossed [expr {$previous_v > $level && $v <= $level}]
            }
            if {$crossed} {
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / double($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    error "no $direction through $level after $after"
}

# Value at time, interpolated between the samples around it.
proc model::value_at {times values time} {
    check_pairs value_at $times $values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($time - $previous_t) / double($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
}

# ------------------------------------------------------------------
# Charge and capacitance
# ------------------------------------------------------------------

# Charge that current carries while the rising voltage goes from low to
# high, by the trapezoid rule between interpolated end points.
proc model::window_charge {times voltages currents low high} {
    check_pairs window_charge $times $voltages
    check_pairs window_charge $times $currents
    if {$high <= $low} {
        error "window $low to $high is empty"
    }
    set begin [crossing $times $voltages $low rise]
    set end [crossing $times $voltages $high rise $begin]

    set charge 0.0
    set previous_t $begin
    set previous_i [value_at $times $currents $begin]
    foreach t $times i $currents {
        if {$t <= $begin} {
            continue
        }
        if {$t >= $end} {
            break
        }
        set charge [expr {$charge + 0.5 * ($i + $previous_i) * ($t - $previous_t)}]
        set previous_t $t
        set previous_i $i
    }
    set last [value_at $times $currents $end]
    return [expr {$charge + 0.5 * ($last + $previous_i) * ($end - $previous_t)}]
}

# Charge of the capacitance alone from one voltage window swept at two
# rates (V/s). A DC current adds its integral over voltage divided by
# the rate, which the two rates remove.
proc model::ramp_charge {rate1 charge1 rate2 charge2} {
    check_numbers ramp_charge [list $rate1 $charge1 $rate2 $charge2] 4
    if {$rate1 <= 0 || $rate2 <= 0} {
        error "ramp rates must be positive: $rate1 $rate2"
    }
    if {$rate1 == $rate2} {
        error "two equal ramp rates cannot remove a DC current"
    }
    return [expr {($rate1 * $charge1 - $rate2 * $charge2) / double($rate1 - $rate2)}]
}

# ------------------------------------------------------------------
# Current table
# ------------------------------------------------------------------

# Linear between table points and extended from the end segments, as
# the model reads its tables.
proc model::interpolate {xs ys x} {
    check_pairs interpolate $xs $ys
    set last [expr {[llength $xs] - 2}]
    set k 0
    while {$k < $last && $x > [lindex $xs [expr {$k + 1}]]} {
        incr k
    }
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys [expr {$k + 1}]]
    if {$x1 == $x0} {
        error "table abscissae repeat at $x0"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Constant current that takes a capacitance from low to high in the
# same time as the table does: (high - low) over the integral of dV / I.
# The midpoint rule with 400 steps is the model's own.
proc model::effective_current {volts currents low high {steps 400}} {
    check_pairs effective_current $volts $currents
    if {$high <= $low} {
        error "voltage range $low to $high is empty"
    }
    set step [expr {($high - $low) / double($steps)}]
    set total 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set current [interpolate $volts $currents [expr {$low + ($k + 0.5) * $step}]]
        if {$current <= 0} {
            error "current table reaches $current A inside $low to $high V"
        }
        set total [expr {$total + $step / $current}]
    }
    return [expr {($high - $low) / $total}]
}

# ------------------------------------------------------------------
# Model equation
# ------------------------------------------------------------------

# Capacitance that SENSE charges in a mode (x, ref or chk).
proc model::mode_capacitance {parameters mode {cx 0}} {
    switch -- $mode {
        x   { set own [expr {$cx + [dict get $parameters cw_cx]}] }
        ref { set own [expr {[dict get $parameters cref] + [dict get $parameters cw_cref]}] }
        chk { set own [expr {[dict get $parameters cchk] + [dict get $parameters cw_cchk]}] }
        default { error "mode must be x, ref or chk, not $mode" }
    }
    return [expr {$own + [dict get $parameters cp]}]
}

# PULSE width in seconds, rise to fall, as the model makes it.
proc model::pulse_width {parameters mode {cx 0}} {
    set capacitance [mode_capacitance $parameters $mode $cx]
    set vth [dict get $parameters vth]
    set start [dict get $parameters v_start]
    set current [effective_current [dict get $parameters current_v] [dict get $parameters current_i] $start $vth]
    set slope [expr {$current / $capacitance}]
    set delay [interpolate [dict get $parameters delay_slope] [dict get $parameters delay_s] $slope]
    return [expr {$capacitance * ($vth - $start) / $current + $delay - [dict get $parameters rise_delay]}]
}

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

# Text of a parameter file: comment lines, the scalars, then the
# current and delay tables.
proc model::format_parameters {parameters {comments {}}} {
    variable scalars
    set text ""
    foreach comment $comments {
        append text "# $comment\n"
    }
    foreach name $scalars {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        append text [format "%-12s %.10g\n" $name [dict get $parameters $name]]
    }
    foreach {table first second} {current current_v current_i delay delay_slope delay_s} {
        foreach a [dict get $parameters $first] b [dict get $parameters $second] {
            append text [format "%-12s %.10g %.10g\n" $table $a $b]
        }
    }
    return $text
}

proc model::read_parameters {path} {
    variable scalars
    if {![file readable $path]} {
        error "no parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters [dict create current_v {} current_i {} delay_slope {} delay_s {}]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        set count [expr {$name in {current delay} ? 2 : 1}]
        if {($name ni $scalars && $count == 1) || [llength $values] != $count} {
            error "$path line $row is not a parameter: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: not a number: $value"
            }
        }
        if {$count == 2} {
            set keys [expr {$name eq "current" ? {current_v current_i} : {delay_slope delay_s}}]
            dict lappend parameters [lindex $keys 0] [lindex $values 0]
            dict lappend parameters [lindex $keys 1] [lindex $values 1]
        } else {
            dict set parameters $name [lindex $values 0]
        }
    }
    foreach name $scalars {
        if {![dict exists $parameters $name]} {
            error "$path lacks $name"
        }
    }
    if {[llength [dict get $parameters current_v]] < 2 || [llength [dict get $parameters delay_slope]] < 2} {
        error "$path needs two points or more in each table"
    }
    return $parameters
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Least-squares line through the points, as {slope intercept}.
proc model::least_squares {xs ys} {
    check_pairs least_squares $xs $ys
    set n [llength $xs]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / double($n)}]
        set mean_y [expr {$mean_y + $y / double($n)}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "least_squares: every abscissa is equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest departure of the values from their least-squares line.
proc model::code_nonlinearity {xs codes} {
    check_pairs code_nonlinearity $xs $codes 3
    lassign [least_squares $xs $codes] slope intercept
    set worst 0.0
    foreach x $xs code $codes {
        set departure [expr {abs($code - ($intercept + $slope * $x))}]
        if {$departure > $worst} {
            set worst $departure
        }
    }
    return $worst
}

# Ratios in LSBs of the span from low to high, which is 2^bits LSBs.
proc model::codes {ratios low high {bits 10}} {
    check_numbers codes $ratios
    check_numbers codes [list $low $high] 2
    if {$high == $low} {
        error "codes: the span is zero"
    }
    set lsb [expr {($high - $low) / double(1 << $bits)}]
    return [lmap ratio $ratios {expr {($ratio - $low) / $lsb}}]
}

# Whole codes from 0 to 2^bits - 1 that no value falls in.
proc model::missing_codes {codes {bits 10}} {
    check_numbers missing_codes $codes
    set seen [dict create]
    foreach code $codes {
        dict set seen [expr {int(floor($code))}] 1
    }
    set missing {}
    for {set k 0} {$k < (1 << $bits)} {incr k} {
        if {![dict exists $seen $k]} {
            lappend missing $k
        }
    }
    return $missing
}

# Model ratio against the transistors, in percent.
proc model::agreement {model transistor} {
    check_numbers agreement [list $model $transistor] 2
    if {$transistor <= 0 || $model <= 0} {
        error "ratios must be positive: $model $transistor"
    }
    return [expr {abs(double($model) / $transistor - 1.0) * 100.0}]
}

# Largest departure of the values from the line through the end points.
proc model::bend {xs ys} {
    check_pairs bend $xs $ys 3
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    if {$x1 == $x0} {
        error "bend: end points share an abscissa"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set departure [expr {abs($y - ($y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)))}]
        if {$departure > $worst} {
            set worst $departure
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Conversions from the Icarus runner
# ------------------------------------------------------------------

# Lines "conversion K cx_pf C nx N nref N width_x_ns W width_ref_ns W
# error E", as a list of dicts in the order of K. Any conversion that
# ended with ERROR, or a count missing, fails.
proc model::read_conversions {path {expected ""}} {
    if {![file readable $path]} {
        error "no conversion log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {cx_pf nx nref width_x_ns width_ref_ns error}
    set conversions {}
    foreach line [split $text \n] {
        if {![string match "conversion *" $line]} {
            continue
        }
        set fields [lrange $line 2 end]
        if {[llength $fields] != 2 * [llength $names]} {
            error "unreadable conversion line: $line"
        }
        set conversion [dict create index [lindex $line 1]]
        foreach {name value} $fields wanted $names {
            if {$name ne $wanted || ![string is double -strict $value]} {
                error "unreadable conversion line: $line"
            }
            dict set conversion $name $value
        }
        if {[dict get $conversion error] != 0} {
            error "conversion [dict get $conversion index] at [dict get $conversion cx_pf] pF ended with ERROR"
        }
        if {[dict get $conversion nref] <= 0} {
            error "conversion [dict get $conversion index] has no reference count"
        }
        lappend conversions $conversion
    }
    if {![llength $conversions]} {
        error "no conversions in $path"
    }
    if {$expected ne "" && [llength $conversions] != $expected} {
        error "[llength $conversions] conversions in $path, not $expected"
    }
    return $conversions
}
