# ----------------------------------------------------------------------------
# model_tables.tcl
# Synthetic block-run tables with known model parameters
# ----------------------------------------------------------------------------

namespace eval model_tables {
    variable reference1 0.62
    variable reference2 0.67
    variable slope      0.0265
    variable shift      -0.03
}

# Known answers: unit current through S1 at reference1 and through S6 at
# reference2, output resistances and leakage of each bus
proc model_tables::current1 {unit} {
    return [expr {0.4e-6 * (1.0 + 0.01 * ($unit - 3))}]
}
proc model_tables::current2 {unit} {
    return [expr {[current1 $unit] * (1.0 - 2e-4)}]
}
proc model_tables::resistance1 {unit} {
    return [expr {5e9 + 1e8 * $unit}]
}
proc model_tables::resistance2 {unit} {
    return [expr {4e9 + 2e8 * $unit}]
}
proc model_tables::leakage1 {} {
    return 2e-12
}
proc model_tables::leakage2 {} {
    return -5e-13
}

proc model_tables::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Operating points as model_units.sp writes them. Each position moves the
# buses by a few tenths of a millivolt, so that the currents must be
# brought back to the references through the output resistances.
proc model_tables::units {path args} {
    variable reference1
    variable reference2
    variable slope
    variable shift
    array set option {-garble {} -drop {} -skip {}}
    array set option $args

    set names {v-sweep shift v1 v2 bus1 bus2 low1 low2 high1 high2}
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names s1_$unit
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names s6_$unit
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names st_$unit
    }
    set check 0.4e-6
    set low1  [expr {$slope * log(0.98 * $check / 2e-17)}]
    set high1 [expr {$slope * log(1.02 * $check / 2e-17)}]
    set low2  [expr {1.01 * $slope * log(0.98 * 6 * $check / 2e-17)}]
    set high2 [expr {1.01 * $slope * log(1.02 * 6 * $check / 2e-17)}]

    set rows {}
    foreach move [list 0.0 $shift] {
        for {set position 0} {$position <= 7} {incr position} {
            set v1 [expr {$reference1 + 1e-4 * ($position - 3) + $move}]
            set v2 [expr {$reference2 - 2e-5 * ($position - 3) + $move}]
            set s1 {}
            set s6 {}
            set st {}
            set carried 0.0
            for {set unit 0} {$unit < 7} {incr unit} {
                if {$unit == $position} {
                    set value [expr {[current1 $unit] - ($v1 - $reference1) / [resistance1 $unit]}]
                    set selected $value
                } else {
                    set value 1e-15
                }
                lappend s1 $value
                if {$unit != $position && $position < 7} {
                    set value [expr {[current2 $unit] - ($v2 - $reference2) / [resistance2 $unit]}]
                    set carried [expr {$carried + $value}]
                } else {
                    set value 1e-15
                }
                lappend s6 $value
                lappend st [expr {$position == 7 ? 0.99 * [current1 $unit] : 4e-14}]
            }
            if {$position == 7} {
                set bus1 [leakage1]
                set bus2 [leakage2]
            } else {
                set bus1 [expr {$selected + [leakage1]}]
                set bus2 [expr {$carried + [leakage2]}]
            }
            lappend rows [list $position $move $v1 $v2 $bus1 $bus2 $low1 $low2 $high1 $high2 {*}$s1 {*}$s6 {*}$st]
        }
    }

    set lines [list [join $names]]
    set index 0
    foreach row $rows {
        incr index
        if {$index in $option(-skip)} {
            continue
        }
        lappend lines [join [lmap value $row {format %.12e $value}]]
    }
    foreach {row text} $option(-garble) {
        lset lines $row $text
    }
    if {$option(-drop) ne {}} {
        set column [lsearch -exact $names $option(-drop)]
        set lines [lmap line $lines {lreplace $line $column $column}]
    }
    write_text $path [join $lines \n]\n
}

proc model_tables::nodes {path {capacitance1 1.05e-12} {capacitance2 1.06e-12}} {
    write_text $path "frequency node1 node2\n1e7 $capacitance1 $capacitance2\n"
}

# Bus currents of one rotation of windows of length step from zero on,
# each position's model current plus a transition charge {q1 q2} spread
# over 2 ns from 1 ns into its window
proc model_tables::steer {path step charges} {
    variable reference1
    variable reference2
    set lines [list "time bus1 bus2 emitter1 emitter2 vbe1 vbe2"]
    for {set position 0} {$position < 7} {incr position} {
        set v1 [expr {$reference1 + 2e-4}]
        set v2 [expr {$reference2 - 1e-4}]
        set current1 [expr {[current1 $position] - ($v1 - $reference1) / [resistance1 $position] + [leakage1]}]
        set current2 [leakage2]
        for {set unit 0} {$unit < 7} {incr unit} {
            if {$unit != $position} {
                set current2 [expr {$current2 + [current2 $unit] - ($v2 - $reference2) / [resistance2 $unit]}]
            }
        }
        lassign [lindex $charges $position] q1 q2
        set start [expr {$position * $step}]
        set pulse 2e-9
        set tick 1e-15
        foreach time [list $start [expr {$start + 1e-9}] [expr {$start + 1e-9 + $tick}] \
                    [expr {$start + 1e-9 + $pulse}] [expr {$start + 1e-9 + $pulse + $tick}] \
                    [expr {$start + $step - $tick}]] \
                extra {0 0 1 1 0 0} {
            set i1 [expr {$current1 + $extra * $q1 / $pulse}]
            set i2 [expr {$current2 + $extra * $q2 / $pulse}]
            lappend lines [format "%.15e %.12e %.12e %.12e %.12e %.12e %.12e" $time $i1 $i2 $i1 $i2 $v1 $v2]
        }
    }
    lappend lines [format "%.15e %.12e %.12e %.12e %.12e %.12e %.12e" [expr {7 * $step}] $i1 $i2 $i1 $i2 $v1 $v2]
    write_text $path [join $lines \n]\n
}
