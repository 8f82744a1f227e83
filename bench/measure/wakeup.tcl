# ----------------------------------------------------------------------------
# wakeup.tcl
# Ratio and DEM_OK figures of the cycles after a wake-up
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] dem.tcl]

namespace eval wakeup {
    variable timing_names {ksel vdd tclock tdem tsample tjudge tdrop twake tstop}

    # The sequencer's reset is released through two DEMCLK flip-flops, and
    # the edge after the release routes the first period at position 0.
    variable release_edges 3

    # A reset edge this close to a DEMCLK edge may be taken by either, so
    # both expectations are allowed there.
    variable edge_guard 10e-9

    # DEM_OK is read this long after EN falls, for its fall at once
    variable drop_read 100e-9

    # A pin level between these shares of VDD counts as no level
    variable low_share  0.2
    variable high_share 0.8
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Stimulus times that the deck wrote, as a dict
proc wakeup::read_timing {path} {
    variable timing_names
    if {![file readable $path]} {
        error "no timing file $path"
    }
    set handle [open $path r]
    set words [string trim [read $handle]]
    close $handle
    if {[llength $words] != [llength $timing_names]} {
        error "$path holds [llength $words] values, not [llength $timing_names]"
    }
    set timing {}
    foreach name $timing_names value $words {
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set timing $name $value
    }
    dict with timing {
        if {$ksel != 0 && $ksel != 1} {
            error "$path: ksel is $ksel"
        }
        if {$tdem <= 0 || $tsample <= 0 || $vdd <= 0} {
            error "$path: a period or the supply is not positive"
        }
        if {!($tjudge + $tsample < $tdrop && $tdrop < $twake && $twake < $tstop)} {
            error "$path: EN must fall after the steady cycle and rise before the end"
        }
    }
    return $timing
}

# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

# First upward crossing of a level after a time, interpolated
proc wakeup::rise_after {times values level from} {
    set first [expr {max(1, [lsearch -sorted -real -bisect $times $from])}]
    for {set n $first} {$n < [llength $times]} {incr n} {
        set v0 [lindex $values [expr {$n - 1}]]
        set v1 [lindex $values $n]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$n - 1}]]
            set t1 [lindex $times $n]
            set cross [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$cross >= $from} {
                return $cross
            }
        }
    }
    return {}
}

# Pin level at a time: 1, 0, or an error beyond the data
proc wakeup::level_at {times values time vdd} {
    variable low_share
    variable high_share
    set value [dem::value_at $times $values $time]
    if {$value >= $high_share * $vdd} {
        return 1
    }
    if {$value <= $low_share * $vdd} {
        return 0
    }
    return x
}

# ----------------------------------------------------------------------------
# Expected DEM_OK
# ----------------------------------------------------------------------------

# Starts of the first whole cycle that the reset release allows, one for
# each DEMCLK edge that may take a reset edge close to it
proc wakeup::whole_starts {timing release edges} {
    variable release_edges
    variable edge_guard
    dict with timing {}
    set position [expr {($release - $tclock) / $tdem}]
    set candidates [list [expr {int(floor($position)) + 1}]]
    set nearest [expr {round($position)}]
    if {abs($release - ($tclock + $nearest * $tdem)) < $edge_guard} {
        set candidates [list $nearest [expr {$nearest + 1}]]
    }
    set starts {}
    foreach first $candidates {
        set routed [expr {$tclock + ($first + $release_edges - 1) * $tdem}]
        set start {}
        # The waiting pointer restarts only after a whole period at position 0
        foreach edge $edges {
            if {$edge >= $routed + 0.75 * $tdem} {
                set start $edge
                break
            }
        }
        if {$start ne {} && $start ni $starts} {
            lappend starts $start
        }
    }
    return $starts
}

# Expected level one and a half DEM periods after each sample edge that
# follows the steady cycle: high if read before EN falls, then low until the
# edge that ends the first whole cycle after the release
proc wakeup::expected {timing edges start} {
    dict with timing {}
    set levels {}
    foreach edge [lrange $edges 1 end] {
        if {$edge + 1.5 * $tdem < $tdrop} {
            lappend levels 1
        } else {
            lappend levels [expr {$edge >= $start + $tsample - 0.25 * $tdem}]
        }
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Sample edges from the steady cycle's start to the last one whose DEM_OK
# level lies within the data
proc wakeup::sample_edges {timing last} {
    dict with timing {}
    set edges {}
    for {set n 0} {$tjudge + $n * $tsample + 1.5 * $tdem <= $last * (1 + 1e-12)} {incr n} {
        lappend edges [expr {$tjudge + $n * $tsample}]
    }
    if {[llength $edges] < 3} {
        error "the data end at $last s, before the cycle after the steady one has been judged"
    }
    return $edges
}

# Emitter-charge ratio of the six-unit side over the single side
proc wakeup::cycle_ratio {columns from to} {
    array set column $columns
    set q1 [dem::integral $column(time) $column(ie1) $from $to]
    set q2 [dem::integral $column(time) $column(ie2) $from $to]
    if {$q1 <= 0 || $q2 <= 0} {
        error "the emitter charges from $from s to $to s are not positive ($q1 C, $q2 C)"
    }
    return [list [expr {$q2 / $q1}] [expr {$q1 + $q2}]]
}

proc wakeup::figures {data timing} {
    variable drop_read
    dict with timing {}
    array set column $data
    set times $column(time)
    set half [expr {0.5 * $vdd}]
    if {[lindex $times 0] > $tjudge} {
        error "the data start after the steady cycle"
    }

    # Reset and its release
    set edges [sample_edges $timing [lindex $times end]]
    set release [rise_after $times $column(rst_n) $half $tdrop]
    set errors 0
    if {[level_at $times $column(rst_n) [expr {$tdrop + 0.5 * ($twake - $tdrop)}] $vdd] ne "0"} {
        error "the sequencer's reset is not low while EN is low"
    }
    if {$release eq {}} {
        error "the sequencer's reset is never released after EN rises"
    }
    if {[level_at $times $column(dem_ok) [expr {$tdrop + $drop_read}] $vdd] ne "0"} {
        incr errors
    }

    # DEM_OK against the table, with the start that fits best when a reset
    # edge lies close to a DEMCLK edge
    set measured {}
    foreach edge [lrange $edges 1 end] {
        lappend measured [level_at $times $column(dem_ok) [expr {$edge + 1.5 * $tdem}] $vdd]
    }
    set starts [whole_starts $timing $release $edges]
    set level_errors {}
    foreach start $starts {
        set count 0
        foreach want [expected $timing $edges $start] got $measured {
            incr count [expr {$got ne $want}]
        }
        lappend level_errors $count
    }
    if {[llength $level_errors] == 0} {
        incr errors [llength $measured]
    } else {
        incr errors [tcl::mathfunc::min {*}$level_errors]
    }

    # Cycle ratios against the steady cycle
    lassign [cycle_ratio $data [lindex $edges 0] [lindex $edges 1]] steady steady_charge
    set figures [dict create \
        dem_ok_errors        $errors \
        steady_ratio_err_pct [expr {100.0 * ($steady / 6.0 - 1.0)}] \
        release_us           [expr {1e6 * ($release - $twake)}]]
    set cycle 0
    set vouched {}
    for {set n 2} {$n < [llength $edges]} {incr n} {
        set from [lindex $edges [expr {$n - 1}]]
        set to [lindex $edges $n]
        if {$from < $twake} {
            continue
        }
        incr cycle
        lassign [cycle_ratio $data $from $to] ratio charge
        set ppm [expr {1e6 * ($ratio / $steady - 1.0)}]
        dict set figures cycle${cycle}_ratio_ppm $ppm
        dict set figures cycle${cycle}_current_ppm [expr {1e6 * ($charge / $steady_charge - 1.0)}]
        if {$vouched eq {} && [lindex $measured [expr {$n - 1}]] eq "1"} {
            set vouched $cycle
            dict set figures vouched_ratio_ppm $ppm
            dict set figures vouched_cycle $cycle
        }
    }
    if {$vouched eq {}} {
        error "DEM_OK vouches for no cycle after the wake-up within the run"
    }
    return $figures
}
