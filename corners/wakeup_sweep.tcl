#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# wakeup_sweep.tcl
# Worst wake-up over the phases of EN's rise
# ----------------------------------------------------------------------------

# Usage: tclsh corners/wakeup_sweep.tcl FOLDER
#
# FOLDER is the 'signoff sim' output of the wake-up bench over wake_advance.

source [file join [file dirname [file normalize [info script]]] power_down.tcl]

namespace eval wakeup_sweep {
    variable names {vouched_ratio_ppm vouched_cycle dem_ok_errors release_us}
}

# One row for each run, sorted by k and advance
proc wakeup_sweep::rows {folder} {
    variable names
    set rows {}
    foreach run [power_down::runs $folder wakeup] {
        set setting [power_down::read_setting $run]
        foreach name {ksel wake_advance} {
            if {![dict exists $setting $name]} {
                error "$run has no $name setting"
            }
        }
        set row [power_down::read_figures $run $names]
        dict set row k [expr {[dict get $setting ksel] ? 2 : 1}]
        dict set row advance [dict get $setting wake_advance]
        lappend rows $row
    }
    return [lsort -command wakeup_sweep::order $rows]
}

proc wakeup_sweep::order {a b} {
    set by_k [expr {[dict get $a k] - [dict get $b k]}]
    if {$by_k != 0} {
        return $by_k
    }
    return [expr {[dict get $a advance] < [dict get $b advance] ? -1 : [dict get $a advance] > [dict get $b advance]}]
}

# Largest vouched ratio in magnitude and the DEM_OK errors, for each k
proc wakeup_sweep::worst {rows} {
    set result {}
    foreach row $rows {
        set k [dict get $row k]
        set ppm [dict get $row vouched_ratio_ppm]
        if {![dict exists $result $k]} {
            dict set result $k [dict create ppm $ppm advance [dict get $row advance] errors 0]
        } elseif {abs($ppm) > abs([dict get $result $k ppm])} {
            dict set result $k ppm $ppm
            dict set result $k advance [dict get $row advance]
        }
        dict set result $k errors [expr {[dict get $result $k errors] + [dict get $row dem_ok_errors]}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh corners/wakeup_sweep.tcl FOLDER"
        exit 2
    }
    if {[catch {
        set rows [wakeup_sweep::rows [lindex $argv 0]]
        set worst [wakeup_sweep::worst $rows]
    } message]} {
        puts stderr "wakeup_sweep.tcl: error: $message"
        exit 1
    }
    puts [format "%-3s %-12s %14s %8s %14s %12s" k wake_advance vouched_ppm cycle dem_ok_errors release_us]
    foreach row $rows {
        puts [format "%-3s %-12s %14.3f %8d %14d %12.3f" [dict get $row k] [dict get $row advance] \
            [dict get $row vouched_ratio_ppm] [dict get $row vouched_cycle] [dict get $row dem_ok_errors] \
            [dict get $row release_us]]
    }
    dict for {k entry} $worst {
        puts [format "k = %s: worst first vouched cycle %.3f ppm at wake_advance %s, %d DEM_OK errors" \
            $k [dict get $entry ppm] [dict get $entry advance] [dict get $entry errors]]
    }
}
