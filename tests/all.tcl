# ------------------------------------------------------------------
# all.tcl   Runs every tcltest file and checks the listed misses
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set log  [file join $here .. build tcltest.log]
file mkdir [file dirname $log]

# tcltest appends to its output file, so each run starts a fresh one
file delete $log

configure -testdir $here -singleproc 1 -outfile $log -errfile $log
runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

# Cases known to fail stay listed in misses, one name a line
set listed {}
set misses [file join $here misses]
if {[file exists $misses]} {
    set channel [open $misses r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}

set failed [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text]
set failed [lmap {whole name} $failed {set name}]
set passed 0
foreach {whole count} [regexp -all -inline -line {Passed\s+(\d+)} $text] {
    incr passed $count
}
if {$passed == 0} {
    puts "no test case ran"
    exit 1
}

set unlisted [lmap name $failed {expr {$name in $listed ? [continue] : $name}}]
puts "tcltest: $passed passed, [llength $failed] failed"
if {[llength $failed]} {
    puts "listed misses that failed: [join [lmap name $failed {expr {$name in $listed ? $name : [continue]}}] {, }]"
}
if {[llength $unlisted]} {
    puts "unlisted failures: [join $unlisted {, }]"
    exit 1
}
