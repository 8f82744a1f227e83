# ----------------------------------------------------------------------------
# powerdown_logic.tcl
# Sequencer's current from the run of bench/powerdown_logic.sp
# ----------------------------------------------------------------------------

source [file join $root bench measure powerdown.tcl]

foreach name {powerdown_logic.dat powerdown_logic.timing} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
set means [powerdown::window_means [dem::read_columns powerdown_logic.dat {time sequencer}] \
    [powerdown::read_timing powerdown_logic.timing] sequencer]
lassign [dict get $means sequencer] first second
dict create sequencer_na [expr {1e9 * $second}] sequencer_first_na [expr {1e9 * $first}]
