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
if {[llength $window] != 4} {
    error "dem.window holds '$window', not k, period and the two starts"
}
lassign $window k period start change
set data [dem::read_data dem.dat]
dict merge [dem::figures $data $k $period $start 2] [dem::edge_figures $data $k $period $change]
