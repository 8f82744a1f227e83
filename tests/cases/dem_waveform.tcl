# ----------------------------------------------------------------------------
# dem_waveform.tcl
# Synthetic switch currents with known DEM figures
# ----------------------------------------------------------------------------
#
# dem_waveform::write PATH ?option value ...? writes a wrdata-style file of an
# ideal rotation. Options:
#   -k          rotations a cycle (1 or 2)
#   -period     sample period, s
#   -cycles     whole cycles written after one settling cycle
#   -ramp       current ramp at each transition, s (overlap by the 10% rule is 0.8 of it)
#   -ramps      {POSITION RAMP ...}: other ramps at given absolute positions
#   -gap        {POSITION GAP ...}: the old switch stops GAP s before the new one starts
#   -order      list of units in rotation order
#   -dvbe       {POSITION FACTOR ...}: DVBE of a position scaled by FACTOR
#   -phases     phase of each cycle from the settling one on, 0 straight and 1
#               chopped (the single unit on VBE2, the other six on VBE1)
#   -garble     {ROW TEXT}: a row replaced by TEXT
#   -drop       a column name left out

namespace eval dem_waveform {}

proc dem_waveform::unit_current {unit} {
    return [expr {0.4e-6 * (1.0 + 0.01 * ($unit - 3))}]
}

proc dem_waveform::write {path args} {
    array set option {-k 1 -period 7e-6 -cycles 2 -ramp 2.5e-9 -ramps {} -gap {} -order {0 1 2 3 4 5 6}
                      -dvbe {} -phases {} -garble {} -drop {}}
    array set option $args
    set k $option(-k)
    set positions [expr {7 * $k}]
    set step [expr {$option(-period) / $positions}]
    set total [expr {($option(-cycles) + 1) * $positions}]
    array set ramps $option(-ramps)
    array set gaps $option(-gap)
    array set dvbe $option(-dvbe)

    # Single unit and the units on VBE1 of each position
    for {set position 0} {$position < $total} {incr position} {
        set single($position) [lindex $option(-order) [expr {$position % 7}]]
        set cycle [expr {$position / $positions}]
        set phase($position) [expr {$cycle < [llength $option(-phases)] ? [lindex $option(-phases) $cycle] : 0}]
        set side1($position) {}
        for {set unit 0} {$unit < 7} {incr unit} {
            if {($unit == $single($position)) != $phase($position)} {
                lappend side1($position) $unit
            }
        }
    }

    # Sample times: coarse, and fine around each edge
    set times {}
    for {set position 0} {$position < $total} {incr position} {
        set edge [expr {$position * $step}]
        for {set n 0} {$n < 20} {incr n} {
            lappend times [expr {$edge + $n * $step / 20.0}]
        }
        for {set n 0} {$n <= 200} {incr n} {
            lappend times [expr {$edge + 0.5e-9 + $n * 0.05e-9}]
        }
        lappend times [expr {$edge + $step - 2e-9}]
    }
    lappend times [expr {$total * $step}]
    set times [lsort -real -unique $times]

    set names {time}
    for {set unit 0} {$unit < 7} {incr unit} {
        lappend names i1_$unit i6_$unit it_$unit
    }
    lappend names vbe1 vbe2
    set keep {}
    foreach name $names {
        lappend keep [expr {$name ne $option(-drop)}]
    }

    set handle [open $path w]
    set header {}
    foreach name $names flag $keep {
        if {$flag} {
            lappend header $name
        }
    }
    puts $handle $header
    set row 1
    foreach time $times {
        incr row
        set position [expr {min(int($time / $step), $total - 1)}]
        set edge [expr {$position * $step}]
        set ramp $option(-ramp)
        if {[info exists ramps($position)]} {
            set ramp $ramps($position)
        }
        set gap 0.0
        if {[info exists gaps($position)]} {
            set gap $gaps($position)
        }
        set start [expr {$edge + 1e-9}]
        set previous [expr {$position > 0 ? $position - 1 : $position}]

        # Share of the new side, and of the old side, at this time
        set rise [expr {($time - $start - $gap) / $ramp}]
        set rise [expr {min(1.0, max(0.0, $rise))}]
        set fall [expr {$gap > 0 ? ($time < $start ? 1.0 : 0.0) : 1.0 - $rise}]

        set values [list $time]
        for {set unit 0} {$unit < 7} {incr unit} {
            set current [unit_current $unit]
            set before [expr {$unit in $side1($previous)}]
            set after  [expr {$unit in $side1($position)}]
            if {$before == $after} {
                set on1 [expr {double($after)}]
                set on6 [expr {1.0 - $on1}]
            } elseif {$after} {
                set on1 $rise
                set on6 $fall
            } else {
                set on1 $fall
                set on6 $rise
            }
            lappend values [expr {$current * $on1}] [expr {$current * $on6}] 0.0
        }
        set factor 1.0
        if {[info exists dvbe($position)]} {
            set factor $dvbe($position)
        }
        if {$phase($position)} {
            lappend values [expr {0.62 + 0.0463 * $factor}] 0.62
        } else {
            lappend values 0.62 [expr {0.62 + 0.0463 * $factor}]
        }

        set line {}
        foreach value $values flag $keep {
            if {$flag} {
                lappend line $value
            }
        }
        if {[llength $option(-garble)] == 2 && [lindex $option(-garble) 0] == $row} {
            set line [lindex $option(-garble) 1]
        }
        puts $handle $line
    }
    close $handle
    return [list step $step]
}
