# ------------------------------------------------------------------
# noise_post.tcl   Jitter and code noise estimates from noise.sp
# ------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl noise.tcl]

set directory $env(SIGNOFF_DIR)
set point    [measure::read_figures [file join $directory operating.txt]]
if {![info exists env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set, so kT/C has no temperature"
}
dict set point temperature $env(SIGNOFF_TEMP)
set middle   [noise::read_spectrum [file join $directory current_middle.txt]]
set high     [noise::read_spectrum [file join $directory current_high.txt]]
set detector [noise::read_spectrum [file join $directory detector.txt]]

set figures [noise::figures $point $middle $high $detector]

if {[noise::resistor_silent [dict get $figures rppd_noise_ratio_estimate]]} {
    puts "rppd is silent in .noise: 4kT/R of R1 is added by hand across VBN"
} else {
    puts "rppd makes thermal noise in .noise: nothing is added by hand"
}
foreach {name value} $figures {
    puts "$name = [format %.4g $value]"
}
