#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# power_down.tcl
# Power-down current table from the study's runs
# ----------------------------------------------------------------------------

# Usage: tclsh corners/power_down.tcl FOLDER
#
# FOLDER holds the 'signoff sim' output folders core, logic and liberty of
# 'make power-down'. Every corner must have its core run with the clocks
# stopped and running and its sequencer run.

namespace eval power_down {
    variable corners {tt slow_cold fast_hot}
    variable shares  {bias startup array drivers mux cells steer_cells}
    variable number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Named figures of one run folder's command log, each a number
proc power_down::read_figures {folder names} {
    variable number
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "no command log in $folder"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name $names {
        if {![regexp "(?n)^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![regexp $number $value]} {
            error "$path gives no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Corner and settings of a run folder, from the first line of its header:
# '* slow_cold ksel=1.0 clocks=0.0'
proc power_down::read_setting {folder} {
    set path [file join $folder header.spice]
    if {![file readable $path]} {
        error "no header in $folder"
    }
    set handle [open $path r]
    set line [gets $handle]
    close $handle
    if {![regexp {^\*\s+(\w+)((\s+\w+=\S+)*)\s*$} $line -> corner settings]} {
        error "$path does not begin with the corner and its settings"
    }
    set setting [dict create corner $corner]
    foreach pair $settings {
        lassign [split $pair =] name value
        dict set setting $name $value
    }
    return $setting
}

# Run folders of one bench under a signoff sim output folder
proc power_down::runs {folder bench} {
    set runs [lsort [glob -nocomplain -directory [file join $folder spec $bench] -type d *]]
    if {[llength $runs] == 0} {
        error "$folder holds no run of $bench"
    }
    return $runs
}

# Table rows, one for each corner and clock setting, in nA
proc power_down::table {folder} {
    variable corners
    variable shares
    set core {}
    foreach run [runs [file join $folder core] powerdown] {
        set setting [read_setting $run]
        if {![dict exists $setting clocks]} {
            error "$run has no clock setting"
        }
        set clocks [expr {int([dict get $setting clocks])}]
        set key [list [dict get $setting corner] $clocks]
        if {[dict exists $core $key]} {
            error "two core runs at [join $key { clocks=}]"
        }
        dict set core $key [read_figures $run [list total_na {*}[lmap share $shares {set share ${share}_na}]]]
    }
    set logic {}
    foreach run [runs [file join $folder logic] powerdown_logic] {
        dict set logic [dict get [read_setting $run] corner] \
            [dict get [read_figures $run sequencer_na] sequencer_na]
    }
    lassign [runs [file join $folder liberty] powerdown_liberty] liberty_run
    set liberty [read_figures $liberty_run {liberty_stopped_na liberty_running_na liberty_running_leakage_na}]
    set activity [expr {[dict get $liberty liberty_running_na] - [dict get $liberty liberty_running_leakage_na]}]

    set rows {}
    foreach corner $corners {
        if {![dict exists $logic $corner]} {
            error "no sequencer run at $corner"
        }
        foreach clocks {0 1} {
            if {![dict exists $core [list $corner $clocks]]} {
                error "no core run at $corner with clocks=$clocks"
            }
            set figures [dict get $core [list $corner $clocks]]
            set row [dict create corner $corner clocks [expr {$clocks ? "running" : "stopped"}]]
            foreach share $shares {
                dict set row $share [dict get $figures ${share}_na]
            }
            dict set row core [dict get $figures total_na]
            # The Liberty exists at typical only, so a running clock adds its
            # internal and switching power there to the leakage that the kit
            # cells draw at the corner.
            if {$clocks} {
                dict set row sequencer [expr {[dict get $logic $corner] + $activity}]
                dict set row source "kit cells in ngspice, clock activity from the Liberty at typical"
            } else {
                dict set row sequencer [dict get $logic $corner]
                dict set row source "kit cells in ngspice"
            }
            dict set row total [expr {[dict get $row core] + [dict get $row sequencer]}]
            lappend rows $row
        }
    }
    return [list $rows [list [dict get $liberty liberty_stopped_na] $activity]]
}

proc power_down::format_table {rows stopped_liberty} {
    variable shares
    set columns [list corner clocks {*}$shares core sequencer total]
    set lines [list [format "%-10s %-8s %9s %9s %9s %9s %9s %9s %11s %9s %9s %9s  %s" {*}$columns source]]
    foreach row $rows {
        set values [list [dict get $row corner] [dict get $row clocks]]
        foreach name [lrange $columns 2 end] {
            lappend values [dict get $row $name]
        }
        lappend lines [format "%-10s %-8s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %11.3f %9.3f %9.3f %9.3f  %s" \
            {*}$values [dict get $row source]]
    }
    lappend lines "" "Currents in nA. The sequencer's leakage from the typical Liberty, clocks stopped:\
        [format %.3f [lindex $stopped_liberty 0]] nA, and its clock activity in reset with the clocks\
        running: [format %.3f [lindex $stopped_liberty 1]] nA."
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh corners/power_down.tcl FOLDER"
        exit 2
    }
    if {[catch {power_down::table [lindex $argv 0]} result]} {
        puts stderr "power_down.tcl: error: $result"
        exit 1
    }
    puts [power_down::format_table {*}$result]
}
