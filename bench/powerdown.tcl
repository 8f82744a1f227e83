# ----------------------------------------------------------------------------
# powerdown.tcl
# Power-down figures from the run of bench/powerdown.sp
# ----------------------------------------------------------------------------

source [file join $root bench measure powerdown.tcl]

foreach name {powerdown.dat powerdown.timing} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
set columns [list time reference {*}$powerdown::groups]
powerdown::figures [dem::read_columns powerdown.dat $columns] [powerdown::read_timing powerdown.timing]
