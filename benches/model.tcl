# ------------------------------------------------------------------
# model.tcl   Core model parameters, code nonlinearity and agreement
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl wireload.tcl]
source [file join $root tcl files.tcl]
namespace import files::*

proc figure {name value} {
    puts [format "%s = %.8g" $name $value]
}

# A failure ends the run with its own message as the last line, which
# signoff quotes, after Tcl's trace.
if {[catch {

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set header [slurp $env(SIGNOFF_HEADER)]

    # ------------------------------------------------------------------
    # Run settings
    # ------------------------------------------------------------------
    # The capacitance ramps run at 25 and 50 mV/us, a few times the
    # transducer's own 6 to 13 mV/us. The detector's input charge grows with
    # the rate (by about 1 fF of CP from 25 to 50 mV/us), while slower ramps
    # bury the charge under the mirror's DC current. The trip voltage comes
    # from a ramp of 1 mV/us.
    set capacitances {7.82e-12 8.8125e-12 9.805e-12 10.7975e-12 11.79e-12}
    set ramp_rates   {25e3 50e3}
    set slow_rate    1e3
    set points       64
    set low_pf       7.82
    set high_pf      11.79

    # The fixture ramps end 0.2 V under the supply, above the trip at
    # every corner and inside the mirror's saturated range.
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not a number: $env(SIGNOFF_VDD)"
    }
    set top_v [format %.3f [expr {$env(SIGNOFF_VDD) - 0.2}]]

    # ------------------------------------------------------------------
    # Decks
    # ------------------------------------------------------------------

    # The core's wire loads, typed from the core netlist, on the block
    # runs' nets of the same names.
    set block_nets {SENSE VBP VBN DISCH MODE TEST CX PULSE CREF CCHK}
    set wire_loads "* Wire loads of discrat_core\n"
    dict for {net load} [wireload::typed [file join $root spice discrat_core.spice]] {
        if {$net ni $block_nets} {
            error "the core's wire load on $net has no net in the block runs"
        }
        append wire_loads [format "xw%s %s 0 cparasitic c=%.6gf\n" [string tolower $net] [string tolower $net] $load]
    }

    # A deck is its template's title line, the corner's header and cells,
    # the wire loads of block runs, and the rest of the template.
    proc write_deck {name template tokens {blocks 1}} {
        global root folder header wire_loads env
        set text [slurp [file join $root benches $template]]
        set text [string map [concat [list {$ROOT} $root] $tokens] $text]
        if {[regexp {@[A-Z]+@} $text token]} {
            error "$template: $token was not given"
        }
        set title [lindex [split $text \n] 0]
        set body [join [lrange [split $text \n] 1 end] \n]
        set deck "$title\n$header\n.include $env(SIGNOFF_NETLIST)\n"
        if {$blocks} {
            append deck $wire_loads
        }
        append deck $body
        spill [file join $folder $name.sp] $deck
    }

    # ngspice in the run's folder, with ROOT set for the core fixture's own
    # include. Its exit code misses errors inside .control, so the log is
    # read for them as well.
    proc simulate {name outputs} {
        global folder root env
        set env(ROOT) $root
        foreach output $outputs {
            file delete [file join $folder $output]
        }
        set log [file join $folder $name.log]
        if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp" > $log 2>@1} message]} {
            error "ngspice failed on $name.sp: $message"
        }
        set text [slurp $log]
        foreach pattern {{(?n)^\s*Error.*$} {(?n)^.*aborted.*$} {(?n)^.*[Tt]imestep too small.*$}} {
            if {[regexp $pattern $text line]} {
                error "$name.sp: [string trim $line] (see $log)"
            }
        }
        foreach output $outputs {
            if {![file exists [file join $folder $output]]} {
                error "$name.sp wrote no $output (see $log)"
            }
        }
    }

    proc columns {file names} {
        global folder
        return [model::read_columns [file join $folder $file] $names]
    }

    # Edges of one pulse run: DISCH falling, PULSE rising and falling.
    proc pulse_edges {waves} {
        set times [dict get $waves time]
        set half [lindex [dict get $waves v(half)] 0]
        set release [model::crossing $times [dict get $waves v(disch)] $half fall]
        set rise [model::crossing $times [dict get $waves v(pulse)] $half rise $release]
        set fall [model::crossing $times [dict get $waves v(pulse)] $half fall $rise]
        return [list $release $rise $fall]
    }

    # ------------------------------------------------------------------
    # Block runs at fixed settings
    # ------------------------------------------------------------------
    set started [clock milliseconds]

    write_deck static model_static.sp [list @RATES@ $ramp_rates @SLOW@ $slow_rate @TOP@ $top_v]
    set outputs {threshold.txt}
    foreach selected {1 2 3} {
        lappend outputs current_$selected.txt
        foreach rate $ramp_rates {
            lappend outputs ramp_${selected}_$rate.txt
        }
    }
    simulate static $outputs

    write_deck release model_release.sp [list @CAPACITANCES@ $capacitances]
    simulate release [lmap k {1 2 3 4 5} {set k release_$k.txt}]

    write_deck core model_core.sp {} 0
    simulate core {core_1.txt core_2.txt}

    # ------------------------------------------------------------------
    # Trip voltage, release and rise delay
    # ------------------------------------------------------------------
    set waves [columns threshold.txt {time v(sense) v(pulse) v(disch) v(half)}]
    lassign [pulse_edges $waves] release rise fall
    set vth [model::value_at [dict get $waves time] [dict get $waves v(sense)] $fall]

    # SENSE is read 2 ns ahead of the DISCH edge, because the edge couples
    # a few millivolts into it for about a nanosecond and the net charge
    # left behind is negligible.
    set starts {}
    set rise_delays {}
    set real_crossings {}
    set real_falls {}
    foreach k {1 2 3 4 5} {
        set waves [columns release_$k.txt {time v(sense) v(pulse) v(disch) v(half)}]
        set times [dict get $waves time]
        lassign [pulse_edges $waves] release rise fall
        lappend starts [model::value_at $times [dict get $waves v(sense)] [expr {$release - 2e-9}]]
        lappend rise_delays [expr {$rise - $release}]
        lappend real_crossings [model::crossing $times [dict get $waves v(sense)] $vth rise $release]
        lappend real_falls $fall
    }
    set v_start [expr {[tcl::mathop::+ {*}$starts] / 5.0}]
    set rise_delay [expr {[tcl::mathop::+ {*}$rise_delays] / 5.0}]

    # ------------------------------------------------------------------
    # Current and capacitance in each mode
    # ------------------------------------------------------------------
    # vsense carries SENSE's own current and the selected net's follower
    # the net's own, so the mode's charging current is their sum.
    set followers {1 egcx#branch 2 egcref#branch 3 egcchk#branch}
    set tables [dict create]
    set mirror_tables [dict create]
    set own [dict create]
    foreach selected {1 2 3} {
        set follower [dict get $followers $selected]
        set waves [columns current_$selected.txt [list v-sweep i(vsense) vmmir#branch $follower]]
        set currents [lmap sense [dict get $waves i(vsense)] net [dict get $waves $follower] {
            expr {$sense + $net}
        }]
        dict set tables $selected [list [dict get $waves v-sweep] $currents]
        dict set mirror_tables $selected [list [dict get $waves v-sweep] [dict get $waves vmmir#branch]]

        set charges {}
        foreach rate $ramp_rates {
            set waves [columns ramp_${selected}_$rate.txt [list time v(sense) i(vsense) $follower vmref#branch vmchk#branch]]
            set times [dict get $waves time]
            set sense [dict get $waves v(sense)]
            set parts {}
            foreach name [list i(vsense) $follower vmref#branch vmchk#branch] sign {-1 -1 1 1} {
                set current [lmap value [dict get $waves $name] {expr {$sign * $value}}]
                lappend parts [model::window_charge $times $sense $current $v_start $vth]
            }
            lappend charges $rate $parts
        }
        lassign $charges rate1 parts1 rate2 parts2
        set values {}
        foreach charge1 $parts1 charge2 $parts2 {
            lappend values [expr {[model::ramp_charge $rate1 $charge1 $rate2 $charge2] / ($vth - $v_start)}]
        }
        dict set own $selected $values
    }

    # SENSE's own part differs between modes by the on gate's channel, so
    # the mean is CP and each mode's difference goes to its CW.
    lassign [dict get $own 1] sense_x net_x
    lassign [dict get $own 2] sense_ref net_ref cref
    lassign [dict get $own 3] sense_chk net_chk - cchk
    set cp [expr {($sense_x + $sense_ref + $sense_chk) / 3.0}]
    set cw_cx [expr {$net_x + $sense_x - $cp}]
    set cw_cref [expr {$net_ref - $cref + $sense_ref - $cp}]
    set cw_cchk [expr {$net_chk - $cchk + $sense_chk - $cp}]

    # Effective current of each mode's table over the ramp. The model
    # carries the reference mode's table, and the spread between modes is
    # printed to show that one table serves all three.
    set effective {}
    foreach selected {1 2 3} {
        lassign [dict get $tables $selected] volts currents
        lappend effective [model::effective_current $volts $currents $v_start $vth]
    }
    lassign $effective current_x current_ref current_chk
    set current_spread [expr {100.0 * max(abs($current_x / $current_ref - 1.0), abs($current_chk / $current_ref - 1.0))}]
    lassign [dict get $tables 2] table_v table_i
    lassign [dict get $mirror_tables 2] - mirror_i
    set current $current_ref
    set leakage [expr {[model::interpolate $table_v $mirror_i $vth] - [model::interpolate $table_v $table_i $vth]}]

    # ------------------------------------------------------------------
    # Detector delay against slope
    # ------------------------------------------------------------------
    set slopes [lmap c $capacitances {expr {$current / ($c + $cw_cx + $cp)}}]
    set real_delays [lmap crossing $real_crossings fall $real_falls {expr {$fall - $crossing}}]

    set start_v [expr {$vth - 0.1}]
    write_deck ramps model_ramps.sp [list @RATES@ $slopes @START@ $start_v @TOP@ $top_v]
    simulate ramps [lmap k {1 2 3 4 5} {set k ramp_$k.txt}]
    set ideal_delays {}
    foreach k {1 2 3 4 5} {
        set waves [columns ramp_$k.txt {time v(sense) v(pulse) v(disch) v(half)}]
        lassign [pulse_edges $waves] release rise fall
        set crossing [model::crossing [dict get $waves time] [dict get $waves v(sense)] $vth rise $rise]
        lappend ideal_delays [expr {$fall - $crossing}]
    }
    set ideal_offset 0.0
    foreach real $real_delays ideal $ideal_delays {
        set ideal_offset [expr {max($ideal_offset, abs($real - $ideal))}]
    }

    # The delays from the mirror's own ramp go into the model, because
    # SENSE slows at the crossing as the detector draws its charge, as it
    # does in the core and cannot on a fixture source. The ideal ramps'
    # delays are kept for the figures that compare the two.
    set delays $real_delays

    # ------------------------------------------------------------------
    # Parameter file
    # ------------------------------------------------------------------
    set parameters [dict create \
        vth $vth v_start $v_start cp $cp cw_cx $cw_cx cw_cref $cw_cref cw_cchk $cw_cchk \
        cref $cref cchk $cchk rise_delay $rise_delay \
        current_v $table_v current_i $table_i \
        delay_slope [lreverse $slopes] delay_s [lreverse $delays]]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit unknown
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with local changes"
    }
    set run $folder
    if {[string first $root/ $folder] == 0} {
        set run [string range $folder [string length $root/] end]
    }
    set comments [list \
        "Discrat core model parameters, corner $corner" \
        "Run $run, commit $commit" \
        "From block runs of the leaves as signoff netlists them, with the core's wire loads" \
        "SI units: current lines give V(SENSE) and A, delay lines slope (V/s) and detector delay (s)"]
    set parameter_file [file join $folder model_parameters.txt]
    spill $parameter_file [model::format_parameters $parameters $comments]
    set parameters [model::read_parameters $parameter_file]

    # ------------------------------------------------------------------
    # Model conversions in Icarus
    # ------------------------------------------------------------------
    set cx_values {}
    for {set k 0} {$k < $points} {incr k} {
        lappend cx_values [expr {$low_pf + ($high_pf - $low_pf) * $k / ($points - 1.0)}]
    }
    spill [file join $folder points.txt] [join $cx_values \n]\n

    set image [file join $folder discrat_model_tb.vvp]
    set sources [lmap file {rtl/discrat_ctrl.sv model/discrat_model.sv model/discrat_model_tb.sv} {file join $root $file}]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set log [file join $folder conversions.log]
    if {[catch {exec vvp -n $image +discrat_model=$parameter_file +cx_file=[file join $folder points.txt] > $log 2>@1} message]} {
        error "vvp failed: $message (see $log)"
    }
    set conversions [model::read_conversions $log $points]

    set ratios [lmap conversion $conversions {
        expr {double([dict get $conversion nx]) / [dict get $conversion nref]}
    }]
    set low [lindex $conversions 0]
    set high [lindex $conversions end]
    set ratio_low [expr {[dict get $low width_x_ns] / [dict get $low width_ref_ns]}]
    set ratio_high [expr {[dict get $high width_x_ns] / [dict get $high width_ref_ns]}]
    set codes [model::codes $ratios $ratio_low $ratio_high]
    set code_inl [model::code_nonlinearity $cx_values $codes]

    # The Tcl form of the model equation must give the simulated widths
    foreach conversion [list $low $high] {
        set cx [expr {[dict get $conversion cx_pf] * 1e-12}]
        set expected [expr {[model::pulse_width $parameters x $cx] * 1e9}]
        if {abs([dict get $conversion width_x_ns] / $expected - 1.0) > 1e-6} {
            error "the model gave [dict get $conversion width_x_ns] ns at [dict get $conversion cx_pf] pF, its equation $expected ns"
        }
    }

    # ------------------------------------------------------------------
    # Transistor core at 11.79 pF
    # ------------------------------------------------------------------
    set widths {}
    foreach k {1 2} {
        lassign [pulse_edges [columns core_$k.txt {time v(pulse) v(disch) v(half)}]] release rise fall
        lappend widths [expr {$fall - $rise}]
    }
    lassign $widths transistor_x transistor_ref
    set ratio_transistor [expr {$transistor_x / $transistor_ref}]
    set agreement [model::agreement $ratio_high $ratio_transistor]

    # The same model with one part left out at a time: the ideal ramps'
    # delays, the current held at its value at the trip voltage (no output
    # resistance, no leakage), and the mirror's current alone (no leakage)
    proc model_ratio {parameters} {
        return [expr {[model::pulse_width $parameters x 11.79e-12] / [model::pulse_width $parameters ref]}]
    }
    set ideal [dict replace $parameters delay_s [lreverse $ideal_delays]]
    set agreement_ideal [model::agreement [model_ratio $ideal] $ratio_transistor]
    set flat_current [model::interpolate $table_v $table_i $vth]
    set flat [dict replace $parameters current_v [list 0 1] current_i [list $flat_current $flat_current]]
    set current_term [model::agreement [model_ratio $flat] $ratio_high]
    set mirror_only [dict replace $parameters current_i $mirror_i]
    set leakage_term [model::agreement [model_ratio $mirror_only] $ratio_high]

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------
    figure vth_v              $vth
    figure v_start_mv         [expr {$v_start * 1e3}]
    figure current_na         [expr {$current * 1e9}]
    figure leakage_na         [expr {$leakage * 1e9}]
    figure current_spread_pct $current_spread
    figure current_term_pct   $current_term
    figure leakage_term_pct   $leakage_term
    figure cp_pf              [expr {$cp * 1e12}]
    figure cw_cx_pf           [expr {$cw_cx * 1e12}]
    figure cw_cref_pf         [expr {$cw_cref * 1e12}]
    figure cw_cchk_pf         [expr {$cw_cchk * 1e12}]
    figure cref_pf            [expr {$cref * 1e12}]
    figure cchk_pf            [expr {$cchk * 1e12}]
    figure rise_delay_ns      [expr {$rise_delay * 1e9}]
    foreach c $capacitances delay $delays {
        figure [format "td_%s_ns" [string map {. p} [format %g [expr {$c * 1e12}]]]] [expr {$delay * 1e9}]
    }
    figure td_bend_ns         [expr {[model::bend $capacitances $delays] * 1e9}]
    figure td_ideal_offset_ns [expr {$ideal_offset * 1e9}]
    figure width_7p82_us      [expr {[dict get $low width_x_ns] * 1e-3}]
    figure width_11p79_us     [expr {[dict get $high width_x_ns] * 1e-3}]
    figure width_ref_us       [expr {[dict get $high width_ref_ns] * 1e-3}]
    figure transistor_x_us    [expr {$transistor_x * 1e6}]
    figure transistor_ref_us  [expr {$transistor_ref * 1e6}]
    # The model's widths run long by the time that the selected net trails
    # SENSE through its select gate at the crossing, which both pulses share.
    figure width_error_pct    [expr {100.0 * ([dict get $high width_x_ns] * 1e-9 / $transistor_x - 1.0)}]
    figure ratio_model        $ratio_high
    figure ratio_transistor   $ratio_transistor
    figure agreement_ideal_pct $agreement_ideal
    figure code_inl_lsb       $code_inl
    figure agreement_pct      $agreement
    figure run_s              [expr {([clock milliseconds] - $started) / 1000.0}]

} message]} {
    puts stderr $errorInfo
    puts stderr "model bench: $message"
    exit 1
}
