# ----------------------------------------------------------------------------
# ratio.tcl
# Sampled DVBE figures from the run of bench/ratio.sp
# ----------------------------------------------------------------------------

# Sourced by bench/run_deck.tcl in the run folder after a clean run. The
# result is the dict of figures: DVBE in uV, and in a nominal run the
# figures of the straight to chopped edge.

source [file join $root bench measure dem.tcl]

foreach name {ratio.dat ratio.window} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
set handle [open ratio.window r]
set window [string trim [read $handle]]
close $handle
if {[llength $window] != 4} {
    error "ratio.window holds '$window', not k, period and the two starts"
}
lassign $window k period straight_start chopped_start

set data [dem::read_columns ratio.dat {time vbe1 vbe2}]
lassign [dem::sample_spread [dem::end_samples $data $k $period $straight_start 0]] straight
lassign [dem::sample_spread [dem::end_samples $data $k $period $chopped_start 1]] chopped
set figures [dict create \
    dvbe_straight_uv [expr {1e6 * $straight}] \
    dvbe_chopped_uv  [expr {1e6 * $chopped}] \
    dvbe_mean_uv     [expr {0.5e6 * ($straight + $chopped)}] \
    dvbe_split_uv    [expr {0.5e6 * ($straight - $chopped)}]]

# Node levels of both phases, for the curves over temperature
lassign [dem::end_levels $data $k $period $straight_start] vbe1 vbe2
dict set figures vbe1_straight_mv [expr {1e3 * $vbe1}]
dict set figures vbe2_straight_mv [expr {1e3 * $vbe2}]
lassign [dem::end_levels $data $k $period $chopped_start] vbe1 vbe2
dict set figures vbe1_chopped_mv [expr {1e3 * $vbe1}]
dict set figures vbe2_chopped_mv [expr {1e3 * $vbe2}]

# A nominal run also reads the phase-change cycle, which a mismatch sample
# takes as its chopped cycle
set change_start [expr {$straight_start + $period}]
if {$chopped_start > $change_start + 0.5 * $period} {
    lassign [dem::sample_spread [dem::end_samples $data $k $period $change_start 1]] change
    dict set figures dvbe_change_uv [expr {1e6 * $change}]

    # Straight to chopped edge, where five units move from VBE2 to VBE1
    set figures [dict merge $figures [dem::edge_figures [dem::read_data ratio.dat] $k $period $change_start]]
}
set figures
