# ----------------------------------------------------------------------------
# wakeup.tcl
# Wake-up figures from the run of bench/wakeup.sp
# ----------------------------------------------------------------------------

source [file join $root bench measure wakeup.tcl]

foreach name {wakeup.dat wakeup.timing} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
wakeup::figures [dem::read_columns wakeup.dat {time ie1 ie2 dem_ok rst_n}] [wakeup::read_timing wakeup.timing]
