#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cost_table.tcl
# Runs, time points and simulator time per bench
# ----------------------------------------------------------------------------

# Usage: tclsh corners/cost_table.tcl SIGNOFF_FOLDER
#
# SIGNOFF_FOLDER is the build/signoff folder of a whole CI run. Each bench
# of each configuration, and the fault runs apart, gets its number of runs,
# the transient time points that ngspice's rusage printed in its logs, the
# CPU seconds of every ngspice run that bench/run_deck.tcl timed (its *.cpu
# files), and the wall time from the first to the last file of each run
# folder, summed. A bench that signoff runs as a plain deck, and Icarus,
# OpenROAD and Tcl, have no CPU count here, and the wall time stands in.

namespace eval cost_table {}

proc cost_table::run_folders {root} {
    set found {}
    set pending [list $root]
    while {[llength $pending] > 0} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        foreach child [lsort [glob -nocomplain -directory $folder -type d *]] {
            lappend pending $child
        }
        if {[file tail [file dirname [file dirname $folder]]] eq "spec"} {
            lappend found $folder
        }
    }
    return $found
}

# Group of a run folder: configuration and bench, or fault and bench
proc cost_table::group {root folder} {
    set parts [file split [string range $folder [string length $root]+1 end]]
    set configuration [lindex $parts 0]
    set bench [lindex $parts end-1]
    if {[lindex $parts 1] eq "faults"} {
        return "$configuration fault [lindex $parts 2] ($bench)"
    }
    return "$configuration $bench"
}

# Time points, CPU seconds and wall seconds of one run folder
proc cost_table::measure {folder} {
    set points 0
    set analysis 0.0
    set first Inf
    set last 0
    foreach path [glob -nocomplain -directory $folder -type f *] {
        set time [file mtime $path]
        set first [expr {min($first, $time)}]
        set last [expr {max($last, $time)}]
        set extension [file extension $path]
        if {$extension ni {.log .cpu}} {
            continue
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {$extension eq ".cpu"} {
            # time writes a line of its own before the seconds of a run that failed
            if {![regexp -line {^\s*([0-9.]+)\s+([0-9.]+)\s*$} $text -> user system]} {
                error "$path holds no user and system seconds"
            }
            set analysis [expr {$analysis + $user + $system}]
            continue
        }
        foreach {-> count} [regexp -all -inline -line {^Transient timepoints = (\d+)\s*$} $text] {
            incr points $count
        }
    }
    if {$first == Inf} {
        error "run folder $folder is empty"
    }
    return [list $points $analysis [expr {$last - $first}]]
}

proc cost_table::table {root} {
    set folders [run_folders $root]
    if {[llength $folders] == 0} {
        error "$root holds no run folders"
    }
    set runs {}
    set totals {}
    foreach folder $folders {
        set key [group $root $folder]
        lassign [measure $folder] points analysis wall
        dict incr runs $key
        if {![dict exists $totals $key]} {
            dict set totals $key {0 0.0 0}
        }
        lassign [dict get $totals $key] sum_points sum_analysis sum_wall
        dict set totals $key [list [expr {$sum_points + $points}] [expr {$sum_analysis + $analysis}] \
            [expr {$sum_wall + $wall}]]
    }
    set lines [list [format "%-52s %5s %12s %14s %12s" bench runs points "CPU (s)" "wall (s)"]]
    set sum {0 0 0}
    foreach key [lsort [dict keys $totals]] {
        lassign [dict get $totals $key] points analysis wall
        lappend lines [format "%-52s %5d %12d %14.1f %12.0f" $key [dict get $runs $key] $points $analysis $wall]
        set sum [list [expr {[lindex $sum 0] + $points}] [expr {[lindex $sum 1] + $analysis}] \
            [expr {[lindex $sum 2] + $wall}]]
    }
    lassign $sum points analysis wall
    lappend lines [format "%-52s %5s %12d %14.1f %12.0f" total {} $points $analysis $wall]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh corners/cost_table.tcl SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {cost_table::table [file normalize [lindex $argv 0]]} result]} {
        puts stderr "cost_table.tcl: error: $result"
        exit 1
    }
    puts $result
}
