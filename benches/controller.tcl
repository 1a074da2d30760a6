# ------------------------------------------------------------------
# controller.tcl   Controller testbench and reset test in Icarus
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build controller]
}
file mkdir $work

set controller [file join $root rtl discrat_ctrl.sv]
set model      [file join $root model discrat_model.sv]
set parameters [file join $root tests cases model_typical.txt]

# Compile, run and read one simulation
proc simulate {name sources plusargs counts} {
    global work
    set image [file join $work $name.vvp]
    set log   [file join $work $name.log]

    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
        puts stderr "controller: $name does not compile, see [file join $work $name.compile.log]"
        exit 1
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $log}]} {
        puts stderr "controller: $name failed to run, see $log"
        exit 1
    }
    if {[catch {logic::read_simulation $log $counts} figures]} {
        puts stderr "controller: $figures"
        exit 1
    }

    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[string match FAIL* $line] || [string match UNKNOWN* $line]} {
            puts "$name: $line"
        }
    }
    close $channel
    return $figures
}

# Testbench around the model
set bench [simulate controller \
    [list [file join $root benches controller.sv] $controller $model] \
    [list +discrat_model=$parameters] {checks failures}]
if {[dict get $bench checks] == 0} {
    puts stderr "controller: the testbench made no check"
    exit 1
}

# Reset test
set reset [simulate controller_reset \
    [list [file join $root benches controller_reset.sv] $controller] {} {samples unknown_outputs}]
if {[dict get $reset samples] == 0} {
    puts stderr "controller: the reset test sampled no output"
    exit 1
}

puts "controller: [dict get $bench checks] checks, [dict get $reset samples] reset samples"
puts "failures = [dict get $bench failures]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
