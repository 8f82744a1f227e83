#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl
# Runs every own test and prints the totals
# ----------------------------------------------------------------------------

package require tcltest
set here [file dirname [file normalize [info script]]]

set passed 0
set failed 0
set misses {}
if {[file exists [file join $here known_misses]]} {
    set handle [open [file join $here known_misses]]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne {} && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}
set listed 0

foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "run.tcl: $file printed no totals"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "run.tcl: $file skipped $skip tests"
        incr failed $skip
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $misses} {
            puts "listed miss: $name"
            incr listed
        } else {
            incr failed
        }
    }
}

if {$listed > 0} {
    puts "listed misses: $listed"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
