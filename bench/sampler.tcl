# ----------------------------------------------------------------------------
# sampler.tcl
# Settling figures from the run of bench/sampler.sp
# ----------------------------------------------------------------------------

# Sourced by bench/run_deck.tcl in the run folder after a clean run. The
# result is the dict of figures.

source [file join $root bench measure sampler.tcl]

foreach name {sampler.dat sampler.window} {
    if {![file readable $name] || [file mtime $name] < $started} {
        error "the run wrote no $name"
    }
}
sampler::figures [sampler::read_data sampler.dat] [sampler::read_window sampler.window]
