# ----------------------------------------------------------------------------
# model_tables.tcl
# Synthetic block-run tables with known model parameters
# ----------------------------------------------------------------------------

namespace eval model_tables {
    variable reference1 0.62
    variable reference2 0.67
    variable slope      0.0265
    variable saturation 2e-17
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

# One operating point: the switch currents at the bus voltages, and the bus
# voltages from the pair's law V = slope ln(I / saturation) plus the shift.
# The two depend on each other through the output resistances, so the point
# is iterated. Position 7 puts every unit on TBUS and the buses anywhere.
proc model_tables::point {position move} {
    variable reference1
    variable reference2
    variable slope
    variable saturation
    set v1 [expr {$reference1 + 1e-4 * ($position - 3) + $move}]
    set v2 [expr {$reference2 - 2e-5 * ($position - 3) + $move}]
    for {set pass 0} {$pass < 6} {incr pass} {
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
            return [list $position $move $v1 $v2 [leakage1] [leakage2] {*}$s1 {*}$s6 {*}$st]
        }
        set bus1 [expr {$selected + [leakage1]}]
        set bus2 [expr {$carried + [leakage2]}]
        set v1 [expr {$slope * log($bus1 / $saturation) + $move}]
        set v2 [expr {$slope * log($bus2 / $saturation) + $move}]
    }
    return [list $position $move $v1 $v2 $bus1 $bus2 {*}$s1 {*}$s6 {*}$st]
}

# Operating points as model_units.sp writes them. The references become the
# mean bus voltages of positions 0 to 6, so that the unit currents given at
# them are the known answers. Each position moves the buses, so the
# currents must be brought back to the references through the output
# resistances. -swap exchanges the bus currents of the listed rows.
proc model_tables::units {path args} {
    variable reference1
    variable reference2
    variable shift
    array set option {-garble {} -drop {} -skip {} -swap {}}
    array set option $args

    set names {v-sweep shift v1 v2 bus1 bus2}
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names s1_$unit
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names s6_$unit
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names st_$unit
    }

    for {set pass 0} {$pass < 6} {incr pass} {
        set sum1 0.0
        set sum2 0.0
        for {set position 0} {$position < 7} {incr position} {
            lassign [point $position 0.0] -> -> v1 v2
            set sum1 [expr {$sum1 + $v1 / 7}]
            set sum2 [expr {$sum2 + $v2 / 7}]
        }
        set reference1 $sum1
        set reference2 $sum2
    }

    set lines [list [join $names]]
    set index 0
    foreach move [list 0.0 $shift] {
        for {set position 0} {$position <= 7} {incr position} {
            incr index
            if {$index in $option(-skip)} {
                continue
            }
            set row [point $position $move]
            if {$index in $option(-swap)} {
                set row [lreplace $row 4 5 [lindex $row 5] [lindex $row 4]]
            }
            lappend lines [join [lmap value $row {format %.12e $value}]]
        }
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
# over 2 ns from 1 ns into its window. When chopped, the single unit feeds
# VBE2 and the six VBE1, which then sits near the six units' voltage. The
# share late of each charge comes instead in a second 2 ns pulse half a
# window later, as a slow release would put it.
proc model_tables::steer {path step charges {chopped 0} {late 0.0}} {
    variable reference1
    variable reference2
    set lines [list "time bus1 bus2 emitter1 emitter2 vbe1 vbe2"]
    for {set position 0} {$position < 7} {incr position} {
        if {$chopped} {
            set v1 [expr {$reference2 + 2e-4}]
            set v2 [expr {$reference1 - 1e-4}]
            set current1 [leakage1]
            for {set unit 0} {$unit < 7} {incr unit} {
                if {$unit != $position} {
                    set current1 [expr {$current1 + [current1 $unit] - ($v1 - $reference1) / [resistance1 $unit]}]
                }
            }
            set current2 [expr {[current2 $position] - ($v2 - $reference2) / [resistance2 $position] + [leakage2]}]
        } else {
            set v1 [expr {$reference1 + 2e-4}]
            set v2 [expr {$reference2 - 1e-4}]
            set current1 [expr {[current1 $position] - ($v1 - $reference1) / [resistance1 $position] + [leakage1]}]
            set current2 [leakage2]
            for {set unit 0} {$unit < 7} {incr unit} {
                if {$unit != $position} {
                    set current2 [expr {$current2 + [current2 $unit] - ($v2 - $reference2) / [resistance2 $unit]}]
                }
            }
        }
        lassign [lindex $charges $position] q1 q2
        set start [expr {$position * $step}]
        set pulse 2e-9
        set tick 1e-15
        set middle [expr {$start + $step / 2}]
        foreach time [list $start [expr {$start + 1e-9}] [expr {$start + 1e-9 + $tick}] \
                    [expr {$start + 1e-9 + $pulse}] [expr {$start + 1e-9 + $pulse + $tick}] \
                    $middle [expr {$middle + $tick}] [expr {$middle + $pulse}] [expr {$middle + $pulse + $tick}] \
                    [expr {$start + $step - $tick}]] \
                extra [list 0 0 [expr {1 - $late}] [expr {1 - $late}] 0 0 $late $late 0 0] {
            set i1 [expr {$current1 + $extra * $q1 / $pulse}]
            set i2 [expr {$current2 + $extra * $q2 / $pulse}]
            lappend lines [format "%.15e %.12e %.12e %.12e %.12e %.12e %.12e" $time $i1 $i2 $i1 $i2 $v1 $v2]
        }
    }
    lappend lines [format "%.15e %.12e %.12e %.12e %.12e %.12e %.12e" [expr {7 * $step}] $i1 $i2 $i1 $i2 $v1 $v2]
    write_text $path [join $lines \n]\n
}

# The npn13G2 part of the kit's HBT mismatch library with a given area draw
proc model_tables::hbt_library {path draw} {
    write_text $path "* HBT mismatch library
.subckt npn13G2_5t c b e bn t
.param qarea='agauss(1, 0.3, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2_5t

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1

.param qarea='$draw'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.ends npn13G2
"
}
