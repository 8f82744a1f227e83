#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dvbe_null.tcl
# Sampled DVBE at the bench's tolerance against a tight run
# ----------------------------------------------------------------------------

# Usage: tclsh corners/dvbe_null.tcl BENCH_RUN TIGHT_RUN
#
# Each argument is the output folder of one ratio run by 'signoff sim'. The
# difference of each DVBE figure is the floor of the measurement at the
# bench's tolerance.

namespace eval dvbe_null {
    variable names {dvbe_straight_uv dvbe_chopped_uv dvbe_mean_uv}
}

# Figures of the single ratio run under FOLDER
proc dvbe_null::read_run {folder} {
    variable names
    set logs [glob -nocomplain -directory $folder -type f spec/ratio/*/command.log]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] ratio runs, not one"
    }
    set handle [open [lindex $logs 0] r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name $names {
        set pattern "(?n)^$name\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern $text -> value]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "[lindex $logs 0] gives no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Each figure of the bench run less the tight run's, and the largest
proc dvbe_null::compare {bench tight} {
    variable names
    set result {}
    set worst 0.0
    foreach name $names {
        set difference [expr {[dict get $bench $name] - [dict get $tight $name]}]
        dict set result [string map {_uv _null_uv} $name] $difference
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    dict set result dvbe_null_worst_uv $worst
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh corners/dvbe_null.tcl BENCH_RUN TIGHT_RUN"
        exit 2
    }
    if {[catch {dvbe_null::compare [dvbe_null::read_run [lindex $argv 0]] [dvbe_null::read_run [lindex $argv 1]]} result]} {
        puts stderr "dvbe_null.tcl: error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-24s = %.4f" $name $value]
    }
}
