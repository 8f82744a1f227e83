#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dem.tcl
# DEM rotation, float, DVBE and overlap figures from a transient
# ----------------------------------------------------------------------------
#
# Usage: tclsh dem.tcl DATA K PERIOD START [CYCLES]
#
# DATA is ngspice wrdata output (wr_singlescale, wr_vecnames) holding time,
# the switch currents i1_U, i6_U and it_U of units 0 to 6, vbe1 and vbe2.
# Figures are printed as "name = value". Any fault in the input ends the
# script with an error, so that no figure is printed from a broken run.

namespace eval dem {
    variable units 7
    variable float_share   0.5
    variable overlap_share 0.1
    variable dvbe_limit    0.01
    variable sample_advance   10e-9
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Named columns of a wrdata file, checked row by row
proc dem::read_columns {path wanted} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "data file $path holds fewer than two samples"
    }

    set names [string tolower [lindex $lines 0]]
    foreach name $wanted {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "data file $path has no column $name"
        }
        set index($name) $column
    }

    set width [llength $names]
    foreach name $wanted {
        set columns($name) {}
    }
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "line $row of $path has [llength $line] values, not $width"
        }
        foreach name $wanted {
            set value [lindex $line $index($name)]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "line $row of $path: $name is not a number: $value"
            }
            lappend columns($name) $value
        }
        set time [lindex $line $index(time)]
        if {$time < $previous} {
            error "line $row of $path: time runs backwards"
        }
        set previous $time
    }
    return [array get columns]
}

proc dem::read_data {path} {
    variable units
    set wanted {time vbe1 vbe2}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend wanted i1_$unit i6_$unit it_$unit
    }
    return [read_columns $path $wanted]
}

# ----------------------------------------------------------------------------
# Integrals and crossings
# ----------------------------------------------------------------------------

# Sample indices that bracket [from, to]
proc dem::span {times from to} {
    set first [expr {max(1, [lsearch -sorted -real -bisect $times $from])}]
    set last  [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $to] + 1)}]
    return [list $first $last]
}

# Trapezoidal integral of a column between two times
proc dem::integral {times values from to} {
    set sum 0.0
    lassign [span $times $from $to] first last
    for {set n $first} {$n <= $last} {incr n} {
        set t0 [lindex $times [expr {$n - 1}]]
        set t1 [lindex $times $n]
        # Two steps that print as one time carry no width
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$n - 1}]]
        set v1 [lindex $values $n]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

# Part of [t0, t1] where a linear segment from v0 to v1 lies above a level
proc dem::above {t0 t1 v0 v1 level} {
    if {$v0 > $level && $v1 > $level} {
        return [list $t0 $t1]
    }
    if {$v0 <= $level && $v1 <= $level} {
        return {}
    }
    set cross [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    if {$v0 > $level} {
        return [list $t0 $cross]
    }
    return [list $cross $t1]
}

# Time within [from, to] during which two currents both exceed a level
proc dem::both_above {times first second level from to} {
    set total 0.0
    lassign [span $times $from $to] first_index last_index
    for {set n $first_index} {$n <= $last_index} {incr n} {
        set t0 [lindex $times [expr {$n - 1}]]
        set t1 [lindex $times $n]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [above $t0 $t1 [lindex $first [expr {$n - 1}]] [lindex $first $n] $level]
        set b [above $t0 $t1 [lindex $second [expr {$n - 1}]] [lindex $second $n] $level]
        if {$a eq {} || $b eq {}} {
            continue
        }
        set start [expr {max([lindex $a 0], [lindex $b 0], $from)}]
        set end   [expr {min([lindex $a 1], [lindex $b 1], $to)}]
        if {$end > $start} {
            set total [expr {$total + $end - $start}]
        }
    }
    return $total
}

# Lowest value of a column within [from, to], sampled points only
proc dem::lowest {times values from to} {
    set low Inf
    lassign [span $times $from $to] first last
    for {set n [expr {$first - 1}]} {$n <= $last} {incr n} {
        set time [lindex $times $n]
        set value [lindex $values $n]
        if {$time >= $from && $time <= $to && $value < $low} {
            set low $value
        }
    }
    return $low
}

# Linear interpolation of a column at one time within the data
proc dem::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no sample at $time s, the data cover [lindex $times 0] s to [lindex $times end] s"
    }
    set n [expr {max(1, [lsearch -sorted -real -bisect $times $time] + 1)}]
    set n [expr {min($n, [llength $times] - 1)}]
    set t0 [lindex $times [expr {$n - 1}]]
    set t1 [lindex $times $n]
    set v0 [lindex $values [expr {$n - 1}]]
    set v1 [lindex $values $n]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# DVBE at the end of each DEM period of one cycle, as a modulator samples
# it, a sample advance before the next edge. PHASE 0 takes VBE2 - VBE1, the
# chopped phase 1 takes VBE1 - VBE2, so either is the six-unit side less
# the single-unit side. Returns the samples.
proc dem::end_samples {data k period start phase} {
    variable sample_advance
    array set columns $data
    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    if {$phase ni {0 1}} {
        error "phase must be 0 or 1, not $phase"
    }
    set positions [expr {7 * $k}]
    set step [expr {$period / $positions}]
    set samples {}
    for {set position 0} {$position < $positions} {incr position} {
        set time [expr {$start + ($position + 1) * $step - $sample_advance}]
        set vbe1 [value_at $columns(time) $columns(vbe1) $time]
        set vbe2 [value_at $columns(time) $columns(vbe2) $time]
        lappend samples [expr {$phase ? $vbe1 - $vbe2 : $vbe2 - $vbe1}]
    }
    return $samples
}

# Mean of VBE1 and of VBE2 over the end-of-period samples of one cycle
proc dem::end_levels {data k period start} {
    variable sample_advance
    array set columns $data
    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    set positions [expr {7 * $k}]
    set step [expr {$period / $positions}]
    set sum1 0.0
    set sum2 0.0
    for {set position 0} {$position < $positions} {incr position} {
        set time [expr {$start + ($position + 1) * $step - $sample_advance}]
        set sum1 [expr {$sum1 + [value_at $columns(time) $columns(vbe1) $time]}]
        set sum2 [expr {$sum2 + [value_at $columns(time) $columns(vbe2) $time]}]
    }
    return [list [expr {$sum1 / $positions}] [expr {$sum2 / $positions}]]
}

# Mean of the samples and the worst departure of one from it, as a share
proc dem::sample_spread {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    if {$mean <= 0} {
        error "the sampled DVBE has a mean of $mean V"
    }
    set worst 0.0
    foreach value $samples {
        set departure [expr {$value / $mean - 1.0}]
        if {abs($departure) > abs($worst)} {
            set worst $departure
        }
    }
    return [list $mean $worst]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc dem::figures {data k period start cycles} {
    variable units
    variable float_share
    variable overlap_share
    variable dvbe_limit
    array set columns $data

    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    set times $columns(time)
    set stop [expr {$start + $cycles * $period}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the data cover [lindex $times 0] s to [lindex $times end] s, not the window $start s to $stop s"
    }
    set positions [expr {7 * $k}]
    set step [expr {$period / $positions}]

    # Unit totals and mean currents
    for {set unit 0} {$unit < $units} {incr unit} {
        set total($unit) {}
        foreach a $columns(i1_$unit) b $columns(i6_$unit) c $columns(it_$unit) {
            lappend total($unit) [expr {$a + $b + $c}]
        }
        set mean($unit) [expr {[integral $times $total($unit) $start $stop] / ($stop - $start)}]
        if {$mean($unit) <= 0} {
            error "unit $unit carries no current in the window"
        }
    }

    set singles_wrong 0
    set floats 0
    set dip_lowest Inf
    set dvbe_wrong 0
    set overlaps {}
    set dvbe_worst 0.0
    set dvbe_column {}
    foreach a $columns(vbe1) b $columns(vbe2) {
        lappend dvbe_column [expr {$b - $a}]
    }

    # Single unit of each position, from the one before the window on
    set ahead [expr {$start - $step}]
    if {[lindex $times 0] > $ahead} {
        error "the data start after [expr {$ahead}] s, so the first edge of the window can't be judged"
    }
    for {set index -1} {$index < $cycles * $positions} {incr index} {
        set from [expr {$start + $index * $step}]
        set to   [expr {$from + $step}]
        set single($index) {}
        for {set unit 0} {$unit < $units} {incr unit} {
            set share [expr {[integral $times $columns(i1_$unit) $from $to] / ($mean($unit) * $step)}]
            if {$share > 0.5} {
                lappend single($index) $unit
            }
        }
    }

    set cycle_errors {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set cycle_start [expr {$start + $cycle * $period}]
        set counted [expr {$singles_wrong + $floats + $dvbe_wrong}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set served($unit) 0
        }
        set dvbe_list {}
        for {set position 0} {$position < $positions} {incr position} {
            set index [expr {$cycle * $positions + $position}]
            set from  [expr {$cycle_start + $position * $step}]
            set to    [expr {$from + $step}]

            # Single unit
            if {[llength $single($index)] != 1} {
                incr singles_wrong
            }
            foreach unit $single($index) {
                incr served($unit)
            }

            # Floats and the deepest dip
            for {set unit 0} {$unit < $units} {incr unit} {
                set share [expr {[lowest $times $total($unit) $from $to] / $mean($unit)}]
                if {$share < $float_share} {
                    incr floats
                }
                set dip_lowest [expr {min($dip_lowest, $share)}]
            }

            # Overlap of the units that change side at this edge
            set edge_from [expr {$from - 0.5 * $step}]
            set edge_to   [expr {$from + 0.5 * $step}]
            set before $single([expr {$index - 1}])
            set switching {}
            foreach unit [lsort -unique -integer [concat $single($index) $before]] {
                if {($unit in $single($index)) != ($unit in $before)} {
                    lappend switching $unit
                }
            }
            foreach unit $switching {
                set level [expr {$overlap_share * $mean($unit)}]
                set longest 0.0
                foreach pair {{i1 i6} {i1 it} {i6 it}} {
                    lassign $pair first second
                    set time [both_above $times $columns(${first}_$unit) $columns(${second}_$unit) $level $edge_from $edge_to]
                    set longest [expr {max($longest, $time)}]
                }
                lappend overlaps $longest
            }

            lappend dvbe_list [expr {[integral $times $dvbe_column $from $to] / $step}]
        }

        for {set unit 0} {$unit < $units} {incr unit} {
            if {$served($unit) != $k} {
                incr singles_wrong
            }
        }
        set cycle_mean [expr {[tcl::mathop::+ {*}$dvbe_list] / $positions}]
        if {$cycle_mean <= 0} {
            error "cycle $cycle has a mean DVBE of $cycle_mean V"
        }
        foreach value $dvbe_list {
            set departure [expr {$value / $cycle_mean - 1.0}]
            if {abs($departure) > abs($dvbe_worst)} {
                set dvbe_worst $departure
            }
            if {abs($departure) > $dvbe_limit} {
                incr dvbe_wrong
            }
        }
        lappend dvbe_means $cycle_mean
        lappend cycle_errors [expr {$singles_wrong + $floats + $dvbe_wrong - $counted}]
    }

    if {[llength $overlaps] == 0} {
        error "no transition was found in the window"
    }
    set errors [expr {$singles_wrong + $floats + $dvbe_wrong}]
    set result [dict create \
        function_errors $errors \
        rotation_errors $singles_wrong \
        float_count $floats \
        min_dip_pct [expr {100.0 * $dip_lowest}] \
        dvbe_errors $dvbe_wrong \
        dvbe_worst_pct [expr {100.0 * $dvbe_worst}] \
        dvbe_mean_mv [expr {1000.0 * [tcl::mathop::+ {*}$dvbe_means] / $cycles}] \
        overlap_min_ns [expr {1e9 * [tcl::mathfunc::min {*}$overlaps]}] \
        overlap_max_ns [expr {1e9 * [tcl::mathfunc::max {*}$overlaps]}] \
        transitions [llength $overlaps] \
        window_start_us [expr {1e6 * $start}]]

    # Each judged cycle on its own
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        dict set result errors_cycle[expr {$cycle + 1}] [lindex $cycle_errors $cycle]
        dict set result dvbe_cycle[expr {$cycle + 1}]_mv [expr {1000.0 * [lindex $dvbe_means $cycle]}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Phase-change edge
# ----------------------------------------------------------------------------

# Units on VBE1 over one position, by the share of their mean current
proc dem::vbe1_side {times columns means from to} {
    variable units
    upvar 1 $columns column
    upvar 1 $means mean
    set side {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set share [expr {[integral $times $column(i1_$unit) $from $to] / ($mean($unit) * ($to - $from))}]
        if {$share > 0.5} {
            lappend side $unit
        }
    }
    return $side
}

# Phase of a position from its VBE1 side: 0 with one unit there, 1 with six
proc dem::side_phase {side} {
    switch -- [llength $side] {
        1       { return 0 }
        6       { return 1 }
        default { return -1 }
    }
}

# Figures of the sample cycle that begins at START with a new phase: the
# edge at START, where five units change side at once, and the cycle
# after it, whose DVBE is judged from its end-of-period samples because the
# swing of both nodes spoils the first position's mean.
proc dem::edge_figures {data k period start} {
    variable units
    variable float_share
    variable overlap_share
    variable dvbe_limit
    array set columns $data

    if {$k != 1 && $k != 2} {
        error "k must be 1 or 2, not $k"
    }
    set times $columns(time)
    set positions [expr {7 * $k}]
    set step [expr {$period / $positions}]
    set stop [expr {$start + $period}]
    set ahead [expr {$start - $step}]
    if {[lindex $times 0] > $ahead || [lindex $times end] < $stop} {
        error "the data cover [lindex $times 0] s to [lindex $times end] s, not $ahead s to $stop s"
    }

    for {set unit 0} {$unit < $units} {incr unit} {
        set total($unit) {}
        foreach a $columns(i1_$unit) b $columns(i6_$unit) c $columns(it_$unit) {
            lappend total($unit) [expr {$a + $b + $c}]
        }
        set mean($unit) [expr {[integral $times $total($unit) $ahead $stop] / ($stop - $ahead)}]
        if {$mean($unit) <= 0} {
            error "unit $unit carries no current around the phase change"
        }
    }

    # Phase of the position before the edge and of every position after it
    set before [vbe1_side $times columns mean $ahead $start]
    set old_phase [side_phase $before]
    set rotation_errors 0
    set floats 0
    set dip_edge Inf
    for {set unit 0} {$unit < $units} {incr unit} {
        set served($unit) 0
    }
    for {set position 0} {$position < $positions} {incr position} {
        set from [expr {$start + $position * $step}]
        set to   [expr {$from + $step}]
        set side [vbe1_side $times columns mean $from $to]
        set phase [side_phase $side]
        if {$position == 0} {
            set new_phase $phase
            set after $side
        }
        if {$phase < 0 || $phase != $new_phase} {
            incr rotation_errors
        } elseif {$phase == 0} {
            incr served([lindex $side 0])
        } else {
            for {set unit 0} {$unit < $units} {incr unit} {
                if {$unit ni $side} {
                    incr served($unit)
                }
            }
        }
        for {set unit 0} {$unit < $units} {incr unit} {
            set share [expr {[lowest $times $total($unit) $from $to] / $mean($unit)}]
            if {$share < $float_share} {
                incr floats
            }
            if {$position == 0} {
                set dip_edge [expr {min($dip_edge, $share)}]
            }
        }
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$served($unit) != $k} {
            incr rotation_errors
        }
    }
    if {$old_phase < 0 || $new_phase < 0 || $old_phase == $new_phase} {
        incr rotation_errors
    }

    # Overlap of every unit that changes side at the edge
    set switching {}
    foreach unit [lsort -unique -integer [concat $before $after]] {
        if {($unit in $before) != ($unit in $after)} {
            lappend switching $unit
        }
    }
    if {[llength $switching] != 5} {
        incr rotation_errors
    }
    set overlaps {}
    foreach unit $switching {
        set level [expr {$overlap_share * $mean($unit)}]
        set longest 0.0
        foreach pair {{i1 i6} {i1 it} {i6 it}} {
            lassign $pair first second
            set time [both_above $times $columns(${first}_$unit) $columns(${second}_$unit) $level \
                [expr {$start - 0.5 * $step}] [expr {$start + 0.5 * $step}]]
            set longest [expr {max($longest, $time)}]
        }
        lappend overlaps $longest
    }
    if {[llength $overlaps] == 0} {
        error "no unit changes side at the edge at $start s"
    }

    # End-of-period DVBE of the new phase
    set dvbe_phase [expr {$new_phase == 1 ? 1 : 0}]
    lassign [sample_spread [end_samples $data $k $period $start $dvbe_phase]] dvbe_mean dvbe_worst
    set samples_wrong 0
    foreach value [end_samples $data $k $period $start $dvbe_phase] {
        if {abs($value / $dvbe_mean - 1.0) > $dvbe_limit} {
            incr samples_wrong
        }
    }

    return [dict create \
        edge_errors [expr {$rotation_errors + $floats + $samples_wrong}] \
        edge_rotation_errors $rotation_errors \
        edge_floats $floats \
        edge_dvbe_errors $samples_wrong \
        edge_dip_pct [expr {100.0 * $dip_edge}] \
        edge_overlap_min_ns [expr {1e9 * [tcl::mathfunc::min {*}$overlaps]}] \
        edge_overlap_max_ns [expr {1e9 * [tcl::mathfunc::max {*}$overlaps]}] \
        edge_switching [llength $switching] \
        edge_phase $new_phase \
        edge_dvbe_mv [expr {1000.0 * $dvbe_mean}] \
        edge_dvbe_worst_pct [expr {100.0 * $dvbe_worst}] \
        edge_start_us [expr {1e6 * $start}]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh dem.tcl DATA K PERIOD START \[CYCLES\]"
        exit 2
    }
    lassign $argv path k period start cycles
    if {$cycles eq {}} {
        set cycles 2
    }
    if {[catch {dem::figures [dem::read_data $path] $k $period $start $cycles} result]} {
        puts stderr "dem.tcl: error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-16s = %.6g" $name $value]
    }
}
