#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# switch_match.tcl
# Runs the switch match bench on the extracted unit array
# ----------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Bias from the schematic netlists, whose top .subckt line xschem comments out
set bias {}
foreach cell {ptat_bias startup} {
    set text [slurp [file join $root build xschem $cell.spice]]
    regsub -line {^\*\*\.subckt } $text {.subckt } text
    regsub -line {^\*\*\.ends$} $text {.ends} text
    regsub -line {^\.end$} $text {} text
    if {![regexp -line "^\\.subckt $cell " $text]} {
        error "no subcircuit $cell in its netlist"
    }
    append bias $text \n
}
spit [file join $folder bias.spice] $bias

set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
    @BIAS@ [file join $folder bias.spice]] [slurp [file join $root layout switch_match.sp]]]
spit [file join $folder switch_match.sp] $deck

# ngspice exits 0 after many errors, so the log is read for them too.
if {[catch {exec ngspice -b [file join $folder switch_match.sp] 2>@1} log]} {
    puts $log
    puts stderr "switch_match.tcl: ngspice failed"
    exit 1
}
spit [file join $folder switch_match.log] $log
if {[regexp -line -nocase {^\s*(error|fatal)\b.*$|timestep too small.*$} $log failure]} {
    puts $log
    puts stderr "switch_match.tcl: $failure"
    exit 1
}
set found 0
foreach line [split $log \n] {
    if {[regexp {^\s*(switch_diff_\w+|unit_m\w+_na)\s*=\s*(\S+)} $line -> name value]} {
        puts [format "%-24s = %s" $name $value]
        incr found
    }
}
if {$found != 5} {
    puts $log
    puts stderr "switch_match.tcl: ngspice printed $found of the 5 figures"
    exit 1
}
