# ----------------------------------------------------------------------------
# sampler.tcl
# Settling errors of sampled VBE nodes against a twin
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] dem.tcl]

namespace eval sampler {
    variable columns   {time vbe1_load vbe2_load vbe1_twin vbe2_twin}
    variable tolerance 1e-12
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Window printed by the deck as 'name = value' lines: k, the DEM period
# tdem, the start of the judged cycle tjudge, the phase split tsplit, the
# phase gap tgap and the sampler kind (0 DVBE, 1 VBE)
proc sampler::read_window {path} {
    if {![file readable $path]} {
        error "no window file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set found {}
    foreach line $lines {
        if {![regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: line '$line' is not 'name = value'"
        }
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            error "$path gives $name twice"
        }
        dict set found $name $value
    }
    foreach name {k tdem tjudge tsplit tgap kind} {
        if {![dict exists $found $name]} {
            error "$path gives no $name"
        }
    }
    set k [dict get $found k]
    set kind [dict get $found kind]
    set period [dict get $found tdem]
    set split [dict get $found tsplit]
    set gap [dict get $found tgap]
    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    if {$kind != 0 && $kind != 1} {
        error "the sampler kind must be 0 or 1, not $kind"
    }
    if {$period <= 0 || $gap <= 0 || $split <= $gap || $split >= $period - $gap} {
        error "$path holds no phase split within the period"
    }
    return [dict create k [expr {int($k)}] period $period start [dict get $found tjudge] split $split gap $gap \
        kind [expr {int($kind)}]]
}

proc sampler::read_data {path} {
    variable columns
    return [dem::read_columns $path $columns]
}

# ----------------------------------------------------------------------------
# Sampling instants
# ----------------------------------------------------------------------------

# Instants of each DEM period of the judged cycle, as {vbe1 vbe2}. Phase B
# takes VBE1 a gap before the period ends. The DVBE sampler takes VBE2 a
# gap before the split, and the VBE sampler reads VBE2 with VBE1.
proc sampler::instants {window} {
    set positions [expr {7 * [dict get $window k]}]
    set period [dict get $window period]
    set start [dict get $window start]
    set gap [dict get $window gap]
    set instants {}
    for {set position 0} {$position < $positions} {incr position} {
        set begin [expr {$start + $position * $period}]
        set vbe1 [expr {$begin + $period - $gap}]
        if {[dict get $window kind] == 0} {
            set vbe2 [expr {$begin + [dict get $window split] - $gap}]
        } else {
            set vbe2 $vbe1
        }
        lappend instants [list $vbe1 $vbe2]
    }
    return $instants
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

# Loaded less twin at each instant, in V, as lists vbe1, vbe2 and dvbe.
# The sampled DVBE is VBE2 at its instant less VBE1 at its own. The gate's
# corner is a time point of the run, and a node read a few ps after it
# already carries the switch's feedthrough, so an instant without a point
# within 1 ps fails.
proc sampler::errors {data instants} {
    variable tolerance
    array set columns $data
    set times $columns(time)
    set result [dict create vbe1 {} vbe2 {} dvbe {}]
    foreach pair $instants {
        lassign $pair at1 at2
        foreach at [list $at1 $at2] {
            set index [lsearch -sorted -real -bisect $times $at]
            set nearest Inf
            foreach n [list $index [expr {$index + 1}]] {
                if {$n >= 0 && $n < [llength $times]} {
                    set nearest [expr {min($nearest, abs([lindex $times $n] - $at))}]
                }
            }
            if {$nearest > $tolerance} {
                error "no time point within [expr {1e12 * $tolerance}] ps of the sampling instant $at s"
            }
        }
        set error1 [expr {[dem::value_at $times $columns(vbe1_load) $at1] - [dem::value_at $times $columns(vbe1_twin) $at1]}]
        set error2 [expr {[dem::value_at $times $columns(vbe2_load) $at2] - [dem::value_at $times $columns(vbe2_twin) $at2]}]
        dict lappend result vbe1 $error1
        dict lappend result vbe2 $error2
        dict lappend result dvbe [expr {$error2 - $error1}]
    }
    return $result
}

# Value of largest magnitude, with its sign
proc sampler::worst {values} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc sampler::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures in uV: each instant's error, the worst and the mean over the
# judged cycle for each node and for DVBE, and the largest of the three
# means, which the row judges. The twin's sampled DVBE is given as well.
proc sampler::figures {data window} {
    array set columns $data
    set instants [instants $window]
    set errors [errors $data $instants]

    set figures [dict create]
    foreach name {vbe1 vbe2 dvbe} {
        set position 0
        foreach value [dict get $errors $name] {
            dict set figures ${name}_err_${position}_uv [expr {1e6 * $value}]
            incr position
        }
    }
    set means {}
    foreach name {vbe1 vbe2 dvbe} {
        set values [dict get $errors $name]
        dict set figures ${name}_worst_uv [expr {1e6 * [worst $values]}]
        dict set figures ${name}_mean_uv [expr {1e6 * [mean $values]}]
        lappend means [mean $values]
    }
    dict set figures settling_error_uv [expr {1e6 * [worst $means]}]

    set twin {}
    foreach pair $instants {
        lassign $pair at1 at2
        lappend twin [expr {[dem::value_at $columns(time) $columns(vbe2_twin) $at2]
            - [dem::value_at $columns(time) $columns(vbe1_twin) $at1]}]
    }
    dict set figures dvbe_twin_uv [expr {1e6 * [mean $twin]}]
    dict set figures positions [llength $instants]
    return $figures
}
