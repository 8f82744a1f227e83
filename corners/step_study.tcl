#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# step_study.tcl
# Accepted time steps of a run, by size and place
# ----------------------------------------------------------------------------

# Usage: tclsh corners/step_study.tcl DATA K ?MAXSTEP?
#
# DATA is the wrdata file of a ratio or dem run, whose rows are the
# accepted time points. Each step is put in one place: at the maximum step,
# in the start before the first DEMCLK rising edge, within 0.1 us after a
# DEMCLK rising or falling edge, or elsewhere. Sizes are counted in decades.

namespace eval step_study {
    variable tsample 30.517578125e-6
    variable window  0.1e-6
}

proc step_study::read_times {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    gets $handle header
    if {[string tolower [lindex $header 0]] ne "time"} {
        error "$path does not begin with a time column"
    }
    set times {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq {}} {
            continue
        }
        set time [lindex $line 0]
        if {![string is double -strict $time]} {
            close $handle
            error "$path holds a time that is not a number: $time"
        }
        lappend times $time
    }
    close $handle
    if {[llength $times] < 2} {
        error "$path holds fewer than two time points"
    }
    return $times
}

# Dict of counts: steps, place_*, size_* (decade names), and span_* in s
proc step_study::study {times k maxstep} {
    variable tsample
    variable window
    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    set tdem [expr {$tsample / (7.0 * $k)}]
    set tclock [expr {0.5 * $tdem}]
    set counts [dict create steps 0]
    foreach place {maximum start rising falling elsewhere} {
        dict set counts place_$place 0
        dict set counts span_$place 0.0
    }
    foreach size {under_10ps 10ps_100ps 100ps_1ns 1ns_10ns over_10ns} {
        dict set counts size_$size 0
    }

    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        set step [expr {$time - $previous}]
        if {$step <= 0} {
            error "time does not rise at $time s"
        }
        set phase [expr {fmod($time - $tclock, $tdem)}]
        if {$step >= 0.995 * $maxstep} {
            set place maximum
        } elseif {$time <= $tclock} {
            set place start
        } elseif {$phase > 0 && $phase <= $window} {
            set place rising
        } elseif {$phase > 0.5 * $tdem && $phase <= 0.5 * $tdem + $window} {
            set place falling
        } else {
            set place elsewhere
        }
        dict incr counts place_$place
        dict set counts span_$place [expr {[dict get $counts span_$place] + $step}]

        if {$step < 1e-11} {
            set size under_10ps
        } elseif {$step < 1e-10} {
            set size 10ps_100ps
        } elseif {$step < 1e-9} {
            set size 100ps_1ns
        } elseif {$step < 1e-8} {
            set size 1ns_10ns
        } else {
            set size over_10ns
        }
        dict incr counts size_$size
        dict incr counts steps
        set previous $time
    }

    set edges [expr {int(floor(([lindex $times end] - $tclock) / $tdem)) + 1}]
    dict set counts rising_edges $edges
    dict set counts per_rising_edge [expr {[dict get $counts place_rising] / double($edges)}]
    dict set counts per_falling_edge [expr {[dict get $counts place_falling] / double($edges)}]
    dict set counts simulated_us [expr {1e6 * ([lindex $times end] - [lindex $times 0])}]
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh corners/step_study.tcl DATA K ?MAXSTEP?"
        exit 2
    }
    lassign $argv path k maxstep
    if {$maxstep eq {}} {
        set maxstep 20e-9
    }
    if {[catch {step_study::study [step_study::read_times $path] $k $maxstep} result]} {
        puts stderr "step_study.tcl: error: $result"
        exit 1
    }
    dict for {name value} $result {
        if {[string match span_* $name]} {
            puts [format "%-18s = %.3f us" $name [expr {1e6 * $value}]]
        } else {
            puts [format "%-18s = %g" $name $value]
        }
    }
}
