# ----------------------------------------------------------------------------
# dem.tcl
# DEM figures from the run of bench/dem.sp
# ----------------------------------------------------------------------------

# Sourced by bench/run_deck.tcl in the run folder after a clean run. The
# result is the dict of figures.

source [file join $root bench measure dem.tcl]

foreach name {dem.dat dem.window} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
set handle [open dem.window r]
set window [string trim [read $handle]]
close $handle
if {[llength $window] != 3} {
    error "dem.window holds '$window', not k, period and start"
}
lassign $window k period start
dem::figures [dem::read_data dem.dat] $k $period $start 2
