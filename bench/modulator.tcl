#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# modulator.tcl
# Incremental modulator on the model, DEM schemes and chopping
# ----------------------------------------------------------------------------

# Usage: tclsh bench/modulator.tcl, from the project's root, as a command bench

set run_deck_library 1
source [file join [pwd] bench run_deck.tcl]
source [file join $root bench measure model.tcl]
source [file join $root bench model_blocks.tcl]

proc fail {message} {
    puts stderr "modulator: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# Pair mismatch: the kit's area sigma of one npn13G2 and the number of them
# on each side of npn_pair in the simulated netlist
if {[catch {
    set library [run_deck::read_text \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod_mismatch.lib] \
        "HBT mismatch library"]
    set area_sigma [model::area_sigma $library]
    set pair_devices [model::pair_devices [run_deck::read_text $env(SIGNOFF_NETLIST) netlist]]
} message]} {
    fail $message
}

# The bench draws its own unit mismatch, so the block runs leave the
# model bench's threshold offsets out. The steering run is repeated in the
# chopped phase for its transition charges.
set parameters [block_parameters 2 {{.param skew = 0}} 1]
set parameter_file [file join $folder model_parameters.txt]
model::write_parameters $parameter_file $parameters

# ----------------------------------------------------------------------------
# Conversions in Icarus
# ----------------------------------------------------------------------------

set sources [lmap file {svbench/modulator_tb.sv model/sopra_ratio_model.sv rtl/dem_sequencer.sv} {file join $root $file}]
set program [file join $folder modulator_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $program {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $program +model_parameters=$parameter_file +conversions=600 +mismatch=0.01 +seed=7 \
        +pair_devices=$pair_devices +area_sigma=$area_sigma 2>@1} output]} {
    fail "the modulator run failed: $output"
}
run_deck::write_text [file join $folder modulator_tb.log] $output

set figures {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
}
foreach name {noise_delta_db noise_matched_mk noise_k1_mk noise_k2_mk noise_off_mk noise_conventional_mk
              offset_k1_mk offset_k2_mk offset_off_mk offset_conventional_mk
              pair_devices pair_log_ratio chop_off_dvbe_shift_uv chop_on_dvbe_shift_uv
              chop_off_offset_mk chop_off_noise_mk chop_on_offset_mk chop_on_noise_mk} {
    if {![dict exists $figures $name]} {
        fail "the modulator run printed no $name"
    }
}
dict for {name value} $figures {
    puts [format "%-30s = %s" $name $value]
}
