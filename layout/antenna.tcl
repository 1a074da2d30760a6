# ------------------------------------------------------------------
# antenna.tcl   Kit antenna deck on a GDS, one thread
# ------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl antenna.tcl]

lassign $argv gds topcell directory
if {$directory eq "" || ![file exists $gds]} {
    puts stderr "usage: tclsh layout/antenna.tcl GDS TOPCELL RUN_DIRECTORY (GDS must exist)"
    exit 2
}
if {![info exists env(PDK_ROOT)] || ![info exists env(PYTHON_EXE)]} {
    puts stderr "antenna: PDK_ROOT and PYTHON_EXE must be set"
    exit 2
}

# The runner keeps earlier reports, so each run starts empty
file delete -force $directory
file mkdir $directory
set runner [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {[catch {exec $env(PYTHON_EXE) $runner --path=[file normalize $gds] --topcell=$topcell \
        --run_dir=[file normalize $directory] --antenna_only --density_thr=1 --mp=1 \
        > [file join $directory runner.log] 2>@1} message]} {
    puts stderr "antenna: the kit's runner failed: $message (see [file join $directory runner.log])"
    exit 1
}

set reports [glob -nocomplain -directory $directory *_antenna.lyrdb]
if {[llength $reports] != 1} {
    puts stderr "antenna: expected one antenna report in $directory, found [llength $reports]"
    exit 1
}
set count [antenna::violations [lindex $reports 0] $topcell]
puts "antenna: $count violations in the kit's antenna deck on $topcell"
exit [expr {$count == 0 ? 0 : 1}]
