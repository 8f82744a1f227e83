#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gates_spice.tcl
# Mapped sequencer netlist written as kit-cell SPICE
# ----------------------------------------------------------------------------

# Usage: tclsh gates_spice.tcl GATES.v STDCELL.spice OUT.spice
#
# The subcircuit takes the module's inputs and VDD and VSS as its pins. The
# outputs stay inside, because only the cells' own current is wanted.

namespace eval gates_spice {}

# Pin order of each kit cell, from its .subckt line
proc gates_spice::cell_pins {text} {
    set pins {}
    set text [regsub -all {\n\+} $text { }]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set list {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend list $word
            }
            dict set pins $name $list
        }
    }
    if {[dict size $pins] == 0} {
        error "the cell library holds no .subckt line"
    }
    return $pins
}

# SPICE name of a Verilog net: \S1[0] becomes S1_0
proc gates_spice::net_name {net} {
    set net [string trim $net]
    if {[string index $net 0] eq "\\"} {
        set net [string range $net 1 end]
    }
    if {$net eq "" || [regexp {^[0-9]+'[bh]} $net]} {
        error "net '$net' is not a wire"
    }
    return [string map {[ _ ] {} . _} $net]
}

# Module inputs, cell instances and aliases of a yosys netlist written with
# -noattr -noexpr. Returns {inputs instances aliases}, each instance as
# {cell name {pin net ...}}.
proc gates_spice::parse {text} {
    set text [regsub -all {/\*.*?\*/} $text {}]
    set text [regsub -all -line {//.*$} $text {}]
    if {[regexp -all {\mmodule\M} $text] != 1} {
        error "the netlist holds [regexp -all {\mmodule\M} $text] modules, not one"
    }
    set inputs {}
    foreach {-> names} [regexp -all -inline {\minput\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            lappend inputs [net_name $name]
        }
    }
    set aliases {}
    foreach {-> left right} [regexp -all -inline {\massign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]]+)\s*;} $text] {
        lappend aliases [net_name $left] [net_name $right]
    }
    set instances {}
    set pattern {\m(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\(([^;]*)\)\s*;}
    foreach {-> cell name body} [regexp -all -inline $pattern $text] {
        set connections {}
        set pattern_pin {\.(\w+)\s*\(\s*([^()]*?)\s*\)}
        foreach {-> pin net} [regexp -all -inline $pattern_pin $body] {
            dict set connections $pin [net_name "$net "]
        }
        if {[dict size $connections] == 0} {
            error "instance [string trim $name] of $cell has no connections"
        }
        lappend instances [list $cell [net_name $name] $connections]
    }
    set cells [regexp -all {\msg13g2_\w+\s+(\\\S+\s|\w+)\s*\(} $text]
    if {$cells != [llength $instances]} {
        error "[llength $instances] of $cells cell instances could be read"
    }
    if {[llength $inputs] == 0 || [llength $instances] == 0} {
        error "the netlist has no inputs or no cells"
    }
    return [list $inputs $instances $aliases]
}

# Net after following aliases
proc gates_spice::resolve {aliases net} {
    set seen {}
    while {[dict exists $aliases $net]} {
        if {$net in $seen} {
            error "aliases of $net form a loop"
        }
        lappend seen $net
        set net [dict get $aliases $net]
    }
    return $net
}

proc gates_spice::convert {verilog library {subckt dem_sequencer_gates}} {
    lassign [parse $verilog] inputs instances aliases
    set pins [cell_pins $library]
    set lines [list "* Generated from the mapped sequencer" \
        ".subckt $subckt [join $inputs] VDD VSS"]
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $pins $cell]} {
            error "the cell library has no $cell"
        }
        set nets {}
        foreach pin [dict get $pins $cell] {
            if {$pin in {VDD VSS}} {
                lappend nets $pin
            } elseif {[dict exists $connections $pin]} {
                lappend nets [resolve $aliases [dict get $connections $pin]]
                dict unset connections $pin
            } else {
                error "pin $pin of $name ($cell) is not connected"
            }
        }
        if {[dict size $connections] > 0} {
            error "$name ($cell) has no pin [join [dict keys $connections] {, }]"
        }
        lappend lines "X$name [join $nets] $cell"
    }
    lappend lines ".ends $subckt"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh gates_spice.tcl GATES.v STDCELL.spice OUT.spice"
        exit 2
    }
    lassign $argv verilog_path library_path out_path
    if {[catch {
        set texts {}
        foreach path [list $verilog_path $library_path] {
            set handle [open $path r]
            lappend texts [read $handle]
            close $handle
        }
        set result [gates_spice::convert {*}$texts]
        set handle [open $out_path w]
        puts -nonewline $handle $result
        close $handle
    } message]} {
        puts stderr "gates_spice.tcl: error: $message"
        exit 1
    }
}
