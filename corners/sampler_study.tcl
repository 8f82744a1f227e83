#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sampler_study.tcl
# Settling errors and largest capacitor of each sampler
# ----------------------------------------------------------------------------

# Usage: tclsh corners/sampler_study.tcl LOG RUN_FOLDER...
#
# Each RUN_FOLDER is the output folder of 'signoff sim' on the sampler
# bench. Each run's corner and settings come from the first line of its
# header, and its figures from its command.log.

namespace eval sampler_study {
    variable limit_uv 1.0
    variable names {vbe1_mean_uv vbe1_worst_uv vbe2_mean_uv vbe2_worst_uv dvbe_mean_uv dvbe_worst_uv settling_error_uv}
    variable defaults {ksel 0 vbe_sampler 0 cs_pf 1 sampler_on 1}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc sampler_study::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc sampler_study::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Corner, settings, figures, CPU seconds and time points of one run folder
proc sampler_study::read_run {folder} {
    variable names
    variable defaults
    set header [lindex [split [read_text [file join $folder header.spice]] \n] 0]
    if {![regexp {^\*\s+(\w+)((?:\s+\w+=\S+)*)\s*$} $header -> corner settings]} {
        error "[file join $folder header.spice] opens with '$header', not a corner and its settings"
    }
    set run [dict create corner $corner {*}$defaults]
    foreach pair $settings {
        lassign [split $pair =] key value
        dict set run $key [number $value "$key in [file join $folder header.spice]"]
    }

    set log [file join $folder command.log]
    set text [read_text $log]
    foreach name $names {
        if {![regexp "(?n)^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$log gives no $name"
        }
        dict set run $name [number $value "$name in $log"]
    }

    # The deck scales the switch with the capacitor and prints its width
    if {![regexp "(?n)^switch_um\\s*=\\s*(\\S+)\\s*$" $text -> width]} {
        error "$log gives no switch_um"
    }
    dict set run switch_w [expr {1e-6 * [number $width "switch_um in $log"]}]

    set cpu [string trim [read_text [file join $folder sampler.cpu]]]
    if {[llength $cpu] != 2} {
        error "[file join $folder sampler.cpu] holds '$cpu', not user and system seconds"
    }
    dict set run cpu_s [expr {[number [lindex $cpu 0] "user seconds"] + [number [lindex $cpu 1] "system seconds"]}]
    if {![regexp -line {^Transient timepoints = (\d+)\s*$} [read_text [file join $folder sampler.log]] -> points]} {
        error "[file join $folder sampler.log] gives no transient time points"
    }
    dict set run points $points
    return $run
}

proc sampler_study::read_runs {roots} {
    set runs {}
    set seen {}
    foreach root $roots {
        set folders [lsort [glob -nocomplain -directory [file join $root spec sampler] -type d *]]
        if {[llength $folders] == 0} {
            error "$root holds no sampler run"
        }
        foreach folder $folders {
            set run [read_run $folder]
            set key [key $run]
            if {$key in $seen} {
                error "two runs share the setting $key"
            }
            lappend seen $key
            lappend runs $run
        }
    }
    return $runs
}

proc sampler_study::key {run} {
    return [list [dict get $run corner] [dict get $run vbe_sampler] [dict get $run ksel] [dict get $run cs_pf] \
        [dict get $run sampler_on] [dict get $run switch_w]]
}

# ----------------------------------------------------------------------------
# Largest capacitor
# ----------------------------------------------------------------------------

# Capacitance at which |error| reaches the limit. The settled residual
# falls as exp(-t/tau) with tau in proportion to Cs, so ln|error| is taken
# as linear in 1/Cs between the last point within the limit and the first
# beyond it. Returns {below CS}, {above CS} when the sweep is not bracketed,
# or {at CS}.
proc sampler_study::crossing {points} {
    variable limit_uv
    if {[llength $points] < 2} {
        error "a sweep of [llength $points] capacitors has no crossing"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first_cs first_error
    if {abs($first_error) > $limit_uv} {
        return [list below $first_cs]
    }
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $point cs error
        if {abs($error) > $limit_uv} {
            lassign $previous low_cs low_error
            set low [expr {log(max(abs($low_error), 1e-12))}]
            set high [expr {log(abs($error))}]
            set target [expr {log($limit_uv)}]
            set share [expr {($target - $low) / ($high - $low)}]
            set inverse [expr {1.0 / $low_cs + $share * (1.0 / $cs - 1.0 / $low_cs)}]
            return [list at [expr {1.0 / $inverse}]]
        }
        set previous $point
    }
    return [list above [lindex $previous 0]]
}

proc sampler_study::describe {result} {
    lassign $result how cs
    switch -- $how {
        at      { return [format "%.2f pF" $cs] }
        below   { return [format "below %.2f pF (the smallest swept)" $cs] }
        above   { return [format "above %.2f pF (the largest swept)" $cs] }
    }
    error "unknown crossing '$result'"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc sampler_study::report {runs} {
    set lines {}
    lappend lines "Settling error against the unloaded twin, uV, mean and worst over one whole cycle"
    lappend lines ""
    lappend lines [format "%-10s %-5s %2s %6s %6s %10s %10s %10s %10s %10s %10s %10s %8s %8s" \
        corner kind k Cs/pF W/um vbe1_mean vbe1_worst vbe2_mean vbe2_worst dvbe_mean dvbe_worst error CPU/s points]
    set sorted [lsort -command sampler_study::order $runs]
    set sweeps [dict create]
    set cpu 0.0
    foreach run $sorted {
        set kind [expr {[dict get $run vbe_sampler] ? "VBE" : "DVBE"}]
        if {![dict get $run sampler_on]} {
            set kind "open"
        }
        set k [expr {int([dict get $run ksel]) + 1}]
        lappend lines [format "%-10s %-5s %2d %6.2f %6.2f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %8.0f %8d" \
            [dict get $run corner] $kind $k [dict get $run cs_pf] [expr {1e6 * [dict get $run switch_w]}] \
            [dict get $run vbe1_mean_uv] [dict get $run vbe1_worst_uv] [dict get $run vbe2_mean_uv] \
            [dict get $run vbe2_worst_uv] [dict get $run dvbe_mean_uv] [dict get $run dvbe_worst_uv] \
            [dict get $run settling_error_uv] [dict get $run cpu_s] [dict get $run points]]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        if {[dict get $run sampler_on]} {
            dict lappend sweeps [list $kind $k [dict get $run corner]] \
                [list [dict get $run cs_pf] [dict get $run settling_error_uv]]
        }
    }
    lappend lines [format "%d runs, %.0f CPU s" [llength $runs] $cpu]
    lappend lines ""
    lappend lines "Largest capacitor for a settling error of 1 uV"
    lappend lines ""
    lappend lines [format "%-5s %2s %-10s  %s" kind k corner "largest Cs"]
    dict for {group points} $sweeps {
        lassign $group kind k corner
        if {[llength $points] < 2} {
            lappend lines [format "%-5s %2d %-10s  one capacitor only" $kind $k $corner]
            continue
        }
        lappend lines [format "%-5s %2d %-10s  %s" $kind $k $corner [describe [crossing $points]]]
    }
    return [join $lines \n]
}

proc sampler_study::order {a b} {
    foreach name {vbe_sampler ksel corner cs_pf} {
        set x [dict get $a $name]
        set y [dict get $b $name]
        set result [expr {$name eq "corner" ? [string compare $x $y] : ($x < $y ? -1 : ($x > $y ? 1 : 0))}]
        if {$result != 0} {
            return $result
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh corners/sampler_study.tcl LOG RUN_FOLDER..."
        exit 2
    }
    set folders [lassign $argv log]
    if {[catch {sampler_study::report [sampler_study::read_runs $folders]} text]} {
        puts stderr "sampler_study.tcl: error: $text"
        exit 1
    }
    set handle [open $log w]
    puts $handle $text
    close $handle
    puts $text
}
