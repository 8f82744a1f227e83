#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl
# Sequencer current from gate activity, added to the core's
# ----------------------------------------------------------------------------
#
# Usage: tclsh supply.tcl RUN_FOLDER
#
# RUN_FOLDER holds supply.core, written by the supply bench: the core's mean
# VDD current in uA and ksel. The mapped sequencer is simulated in Icarus
# over the same two cycles, and OpenSTA turns its activity into power with
# the typical Liberty (1.20 V, 25 C). Only the tt corner matches that Liberty.

namespace eval supply {
    variable volts 1.2
}

# Total power in watts from the text of OpenSTA's report_power
proc supply::total_watts {report} {
    set found {}
    foreach line [split $report \n] {
        if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $line -> internal switching leakage total]} {
            lappend found $total
        }
    }
    if {[llength $found] != 1} {
        error "the power report has [llength $found] total lines, not one"
    }
    set total [lindex $found 0]
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $total] || $total <= 0} {
        error "the power report's total is not a positive number: $total"
    }
    return $total
}

# Core current and k from the bench's own file
proc supply::read_core {path} {
    if {![file readable $path]} {
        error "no core figure in $path"
    }
    set handle [open $path r]
    set words [string trim [read $handle]]
    close $handle
    if {[llength $words] != 2} {
        error "$path holds '$words', not the core current and ksel"
    }
    lassign $words core ksel
    if {![string is double -strict $core] || $core <= 0} {
        error "$path: core current is not a positive number: $core"
    }
    if {$ksel != 0 && $ksel != 1} {
        error "$path: ksel is $ksel"
    }
    return [list $core [expr {$ksel == 0 ? 1 : 2}]]
}

proc supply::run {folder root} {
    variable volts
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne "tt"} {
        error "the typical Liberty serves the tt corner only, not $::env(SIGNOFF_CORNER)"
    }
    lassign [read_core [file join $folder supply.core]] core k

    # Gate activity
    set cells  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set gates  [file join $root build logic dem_sequencer_gates.v]
    set vvp    [file join $folder supply_logic.vvp]
    set vcd    [file join $folder supply_logic.vcd]
    exec iverilog -g2012 -gno-specify -o $vvp [file join $root svbench supply_logic_tb.sv] $gates \
        [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] 2>@1
    exec vvp -n $vvp +k=$k +vcd=$vcd >@stdout
    if {![file exists $vcd] || [file size $vcd] == 0} {
        error "Icarus wrote no activity file"
    }

    # Power
    set liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set script [file join $folder supply_power.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $liberty"
    puts $handle "read_verilog $gates"
    puts $handle "link_design dem_sequencer"
    puts $handle "create_clock -name demclk -period [expr {30517.578125 / (7 * $k)}] \[get_ports DEMCLK\]"
    puts $handle "set_load 0.003 \[all_outputs\]"
    puts $handle "read_vcd -scope supply_logic_tb/dut $vcd"
    puts $handle "report_power"
    close $handle
    set report [exec sta -no_splash -exit $script 2>@1]
    set logic [expr {1e6 * [total_watts $report] / $volts}]
    return [list $core $logic]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh supply.tcl RUN_FOLDER"
        exit 2
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {supply::run [lindex $argv 0] $root} result]} {
        puts stderr "supply.tcl: error: $result"
        exit 1
    }
    lassign $result core logic
    puts [format "idd_logic_ua     = %.6g" $logic]
    puts [format "idd_ua           = %.6g" [expr {$core + $logic}]]
}
