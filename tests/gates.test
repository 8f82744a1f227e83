# ----------------------------------------------------------------------------
# gates.test
# Gate netlist to SPICE conversion
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools gates_to_spice.tcl]
set cells [file join $here cases gates_cells.spice]

proc small_netlist {} {
    global here
    set handle [open [file join $here cases gates_small.v] r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------

test gates-1.1 {ports come in the order asked, with supplies first} -body {
    set text [gates::convert [small_netlist] $cells small_gates {CLK A B Y[1] Y[0]}]
    lindex [split $text \n] 1
} -result {.subckt small_gates VDD VSS CLK A B Y_1 Y_0}

test gates-1.2 {pins follow the kit's port order and aliases take the port names} -body {
    set text [gates::convert [small_netlist] $cells small_gates {CLK A B Y[1] Y[0]}]
    lrange [split $text \n] 2 3
} -result {{X_2_ Y_1 A B VDD VSS sg13g2_nand2_1} {X_3_ Y_0 CLK Y_1 A VDD VSS sg13g2_dfrbpq_1}}

test gates-1.3 {the order of ports asked is kept when reversed} -body {
    set text [gates::convert [small_netlist] $cells small_gates {Y[0] Y[1] B A CLK}]
    lindex [split $text \n] 1
} -result {.subckt small_gates VDD VSS Y_0 Y_1 B A CLK}

# ----------------------------------------------------------------------------
# Netlists that must be refused
# ----------------------------------------------------------------------------

test gates-2.1 {a constant assignment fails} -body {
    gates::convert [string map {{assign \Y[1] = _1_;} {assign \Y[1] = 1'b0;}} [small_netlist]] $cells s {A}
} -returnCodes error -match glob -result {constant assignment*}

test gates-2.2 {a cell missing from the kit file fails} -body {
    gates::convert [string map {sg13g2_nand2_1 sg13g2_nand9_1} [small_netlist]] $cells s {A}
} -returnCodes error -match glob -result {cell sg13g2_nand9_1 *}

test gates-2.3 {a garbled statement fails} -body {
    gates::convert [string map {{assign \Y[0] = state;} {assign \Y[0] state;}} [small_netlist]] $cells s {A}
} -returnCodes error -match glob -result {statement not understood*}

test gates-2.4 {a bus left unsplit fails} -body {
    gates::convert [string map {{output \Y[0] ;} {output [1:0] Y;}} [small_netlist]] $cells s {A}
} -returnCodes error -match glob -result {bus declaration*}

test gates-2.5 {two modules fail} -body {
    gates::convert "[small_netlist]\nmodule other(); endmodule\n" $cells s {A}
} -returnCodes error -match glob -result {*exactly one module}

cleanupTests
