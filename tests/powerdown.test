# ----------------------------------------------------------------------------
# powerdown.test
# Power-down windows, shares, Liberty columns and the gate netlist
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure powerdown.tcl]
source [file join $here .. bench measure gates_spice.tcl]
source [file join $here cases powerdown currents.tcl]
set top [makeDirectory powerdown_cases]

proc run_case {name args} {
    global top
    set folder [file join $top $name]
    file mkdir $folder
    powerdown_case::write $folder {*}$args
    set data [dem::read_columns [file join $folder powerdown.dat] [list time reference {*}$powerdown::groups]]
    return [powerdown::figures $data [powerdown::read_timing [file join $folder powerdown.timing]]]
}

proc read_case {name} {
    global here
    set handle [open [file join $here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Windows and shares
# ----------------------------------------------------------------------------

test powerdown-1.1 {settled currents read back in nA} -body {
    set figures [run_case clean]
    list [format %.3f [dict get $figures total_na]] [format %.3f [dict get $figures drivers_na]] \
        [format %.3f [dict get $figures mux_na]]
} -result {16.510 4.000 0.010}

test powerdown-1.2 {a current still falling in the windows fails} -body {
    run_case falling decay 2e-9
} -returnCodes error -match glob -result {*not settled: drivers*}

test powerdown-1.3 {a small decay within the settling share passes} -body {
    format %.2f [dict get [run_case small decay 0.2e-9] drivers_na]
} -result 4.04

test powerdown-1.4 {blocks that miss the core's current by 5% fail} -body {
    run_case split reference 1.05
} -returnCodes error -match glob -result {*blocks sum to*}

test powerdown-1.5 {the windows agree in either order only within 2%} -body {
    list [powerdown::settled 1.00e-9 1.03e-9] [powerdown::settled 1.03e-9 1.00e-9] \
        [powerdown::settled 1.00e-9 1.01e-9] [powerdown::settled 1.01e-9 1.00e-9]
} -result {0 0 1 1}

test powerdown-1.6 {a second window past the run fails} -body {
    run_case long timing "0 1e-6 3e-6 1e-6 5e-6"
} -returnCodes error -match glob -result {*ends after the run*}

test powerdown-1.7 {a garbled timing line fails} -body {
    run_case garbled timing "0 1e-6 2e-6 1e-6x 5e-6"
} -returnCodes error -match glob -result {*twindow is not a number*}

test powerdown-1.8 {a missing column fails} -body {
    set folder [file join $top no_mux]
    file mkdir $folder
    powerdown_case::write $folder
    dem::read_columns [file join $folder powerdown.dat] {time reference muxes}
} -returnCodes error -match glob -result {*no column muxes*}

# ----------------------------------------------------------------------------
# Liberty columns
# ----------------------------------------------------------------------------

test powerdown-2.1 {internal, switching and leakage come from the Total line} -body {
    powerdown::power_columns [read_case power_report.txt]
} -result {1.30e-06 4.03e-08 3.21e-08}

test powerdown-2.2 {a total line that does not add up fails} -body {
    powerdown::power_columns [string map {{1.37e-06 100.0%} {2.74e-06 100.0%}} [read_case power_report.txt]]
} -returnCodes error -match glob -result {*does not add up*}

test powerdown-2.3 {a garbled leakage column fails} -body {
    powerdown::power_columns [string map {{3.21e-08   1.37e-06} {3.2x1e-08   1.37e-06}} [read_case power_report.txt]]
} -returnCodes error -match glob -result {*not a power*}

test powerdown-2.4 {a report without a total fails} -body {
    powerdown::power_columns [regsub -line {^Total.*$} [read_case power_report.txt] {}]
} -returnCodes error -match glob -result {*0 total lines*}

# ----------------------------------------------------------------------------
# Gate netlist as kit cells
# ----------------------------------------------------------------------------

test powerdown-3.1 {instances follow the kit's pin order, aliases resolved} -body {
    gates_spice::convert [read_case gates/small.v] [read_case gates/cells.spice]
} -result [read_case gates/small.spice]

test powerdown-3.2 {an unconnected cell pin fails} -body {
    gates_spice::convert [string map {{.B(\q[0] )} {}} [read_case gates/small.v]] [read_case gates/cells.spice]
} -returnCodes error -match glob -result {*pin B of _2_ (sg13g2_nand2_1) is not connected*}

test powerdown-3.3 {a cell missing from the library fails} -body {
    gates_spice::convert [string map {sg13g2_inv_1 sg13g2_inv_8} [read_case gates/small.v]] [read_case gates/cells.spice]
} -returnCodes error -match glob -result {*has no sg13g2_inv_8*}

test powerdown-3.4 {a pin that the cell does not have fails} -body {
    gates_spice::convert [string map {{.A(CLK),} {.A(CLK), .Z(CLK),}} [read_case gates/small.v]] [read_case gates/cells.spice]
} -returnCodes error -match glob -result {*has no pin Z*}

test powerdown-3.5 {a constant on a cell pin fails} -body {
    gates_spice::convert [string map {{.A(CLK)} {.A(1'b1)}} [read_case gates/small.v]] [read_case gates/cells.spice]
} -returnCodes error -match glob -result {*is not a wire*}

cleanupTests
