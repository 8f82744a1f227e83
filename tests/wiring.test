# ----------------------------------------------------------------------------
# wiring.test
# Known-answer tests of the wiring mesh
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set python $env(PYTHON_EXE)
set folder [makeDirectory wiring_cases]
exec $python [file join $here cases wiring cells.py] $folder

# Resistors of the reduced net between the nodes, as a list of values
proc mesh {cell nodes} {
    global python root folder
    set path [file join $folder $cell.nodes]
    set handle [open $path w]
    puts -nonewline $handle $nodes
    close $handle
    set out [file join $folder $cell.spice]
    exec $python [file join $root layout wiring.py] [file join $folder cells.gds] $cell $path $out
    set handle [open $out]
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^R\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            lappend values $value
        }
    }
    close $handle
    return $values
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test wiring-1.1 {a Metal3 strip reads 88 mOhm a square between its ends} -body {
    set values [mesh strip "term A Metal3 0 0 0.5 1\nterm B Metal3 9.5 0 10 1\n"]
    list [llength $values] [expr {abs([lindex $values 0] - 0.088 * 9.5) < 1e-6}]
} -result {1 1}

test wiring-1.2 {four Via1 cuts in parallel read a quarter of 9 Ohm and the metal} -body {
    set values [mesh via "term A Metal1 0 0 0.5 1\nterm B Metal2 2.5 0 3 1\n"]
    set r [lindex $values 0]
    list [llength $values] [expr {$r > 2.25 && $r < 2.6}]
} -result {1 1}

test wiring-1.3 {Activ under GatPoly joins nothing} -body {
    mesh channel "point A Metal1 0.28 0.48\npoint B Metal1 2.68 0.48\n"
} -result {}

# ----------------------------------------------------------------------------
# Inputs that can't be meshed
# ----------------------------------------------------------------------------

test wiring-2.1 {a term on no drawn conductor is an error} -body {
    mesh strip "term A Metal2 0 0 0.5 1\nterm B Metal3 9.5 0 10 1\n"
} -returnCodes error -match glob -result {*finds no Metal2*}

test wiring-2.2 {a line that is no term or point is an error} -body {
    mesh strip "term A Metal3 0 0 0.5\n"
} -returnCodes error -match glob -result {*is not a term or point*}

cleanupTests
