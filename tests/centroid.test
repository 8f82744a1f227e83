# ----------------------------------------------------------------------------
# centroid.test
# Known-answer tests of the centroid offsets
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout centroid.tcl]
set folder [makeDirectory centroid_cases]

# A row of fingers at a 10 um pitch, named after the units in order
proc unit_row {order {moves {}}} {
    set seen {}
    set text {}
    set i 0
    foreach unit $order {
        if {$unit eq "D"} {
            set name MDUMMY[llength [lsearch -all $seen D]]
        } else {
            set name MUNIT${unit}_[llength [lsearch -all $seen $unit]]
        }
        lappend seen $unit
        set x [expr {10.0 * $i}]
        if {[dict exists $moves $name]} {
            set x [expr {$x + [dict get $moves $name]}]
        }
        append text [format "%s %.4f %.4f\n" $name $x -3.5]
        incr i
    }
    return $text
}

proc figures_of {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [centroid::figures [centroid::read_centres $path]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6}]
}

set drawn   {D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D}
set swapped {D 1 0 2 3 4 5 6 6 5 4 3 2 1 0 D}

# ----------------------------------------------------------------------------
# Unit row
# ----------------------------------------------------------------------------

test centroid-1.1 {the drawn order puts every unit on the centre} -body {
    set result [figures_of drawn [unit_row $drawn]]
    list [dict size $result] [near [dict get $result unit_offset_max_um] 0]
} -result {8 1}

test centroid-1.2 {two swapped fingers move both units by half a pitch} -body {
    set result [figures_of swapped [unit_row $swapped]]
    list [near [dict get $result unit0_offset_um] 5.0] [near [dict get $result unit1_offset_um] 5.0] \
        [near [dict get $result unit2_offset_um] 0] [near [dict get $result unit_offset_max_um] 5.0]
} -result {1 1 1 1}

test centroid-1.3 {the worst unit is picked when it comes last} -body {
    set result [figures_of worst_last [unit_row $drawn {MUNIT2_0 2.0 MUNIT5_0 6.0}]]
    list [near [dict get $result unit2_offset_um] 1.0] [near [dict get $result unit5_offset_um] 3.0] \
        [near [dict get $result unit_offset_max_um] 3.0]
} -result {1 1 1}

test centroid-1.4 {the worst unit is picked when it comes first} -body {
    set result [figures_of worst_first [unit_row $drawn {MUNIT2_0 6.0 MUNIT5_0 2.0}]]
    list [near [dict get $result unit2_offset_um] 3.0] [near [dict get $result unit5_offset_um] 1.0] \
        [near [dict get $result unit_offset_max_um] 3.0]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# NPN row
# ----------------------------------------------------------------------------

proc npn_row {order} {
    set text {}
    set i 0
    foreach name $order {
        append text "$name [expr {7.0 * $i}] 1.25\n"
        incr i
    }
    return $text
}

test centroid-2.1 {the drawn NPN order has coincident centroids} -body {
    set result [figures_of npn_drawn [npn_row {QDUMMY0 Q1A Q2A Q2B Q1B QDUMMY1}]]
    list [near [dict get $result q1_q2_offset_um] 0] [near [dict get $result q1_offset_um] 0]
} -result {1 1}

test centroid-2.2 {Q1 and Q2 side by side are two pitches apart} -body {
    set result [figures_of npn_split [npn_row {QDUMMY0 Q1A Q1B Q2A Q2B QDUMMY1}]]
    list [near [dict get $result q1_q2_offset_um] 14.0] [near [dict get $result q1_offset_um] 7.0] \
        [near [dict get $result q2_offset_um] 7.0]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Input that must fail
# ----------------------------------------------------------------------------

test centroid-3.1 {a missing centres file fails} -body {
    centroid::read_centres [file join $folder absent.centres]
} -returnCodes error -match glob -result {no centres file *}

test centroid-3.2 {a coordinate that is no number fails} -body {
    figures_of garbled "MUNIT0_0 1.0 2.0\nMUNIT0_1 x3 2.0\n"
} -returnCodes error -match glob -result {line 2 of * has no number*}

test centroid-3.3 {a line cut short fails} -body {
    figures_of short "MUNIT0_0 1.0 2.0\nMUNIT0_1 3.0\n"
} -returnCodes error -match glob -result {line 2 of * is not NAME X Y*}

test centroid-3.4 {an empty file fails} -body {
    figures_of empty "\n"
} -returnCodes error -match glob -result {no device in *}

test centroid-3.5 {a unit with one finger fails} -body {
    figures_of lone "MDUMMY0 0 0\nMUNIT0_0 10 0\nMUNIT1_0 20 0\nMUNIT1_1 30 0\nMDUMMY1 40 0\n"
} -returnCodes error -result {unit 0 has one device only, so it has no common centroid}

test centroid-3.6 {centres with no row fail} -body {
    figures_of other "MS1_0 1.0 2.0\nCHOLD0 3.0 4.0\n"
} -returnCodes error -result {no unit finger and no NPN device among the centres}

test centroid-3.7 {a device listed twice fails} -body {
    figures_of twice "MUNIT0_0 1.0 2.0\nMUNIT0_0 3.0 2.0\n"
} -returnCodes error -match glob -result {MUNIT0_0 appears twice in *}

# ----------------------------------------------------------------------------
# Netlist of the same drawing
# ----------------------------------------------------------------------------

set pair "QDUMMY0 0 0\nQ1A 7 0\nQ2A 14 0\nQ2B 21 0\nQ1B 28 0\nQDUMMY1 35 0\n"

proc netlist_of {name count} {
    global folder
    set text ".subckt npn_pair VBE1 VBE2 VSS\n"
    for {set i 0} {$i < $count} {incr i} {
        append text "X$i VBE1 VBE1 VSS VSS npn13g2 nx=1\n+ m=1\n"
    }
    append text "Cw0 VBE1 VSS 1f\n.ends npn_pair\n"
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test centroid-4.1 {a netlist with as many devices as centres passes} -body {
    set path [file join $folder pair.centres]
    figures_of pair.centres $pair
    centroid::check_count [centroid::read_centres $path] [netlist_of six.spice 6]
} -result {}

test centroid-4.2 {a netlist with one device fewer fails} -body {
    set path [file join $folder pair.centres]
    figures_of pair.centres $pair
    centroid::check_count [centroid::read_centres $path] [netlist_of five.spice 5]
} -returnCodes error -match glob -result {* holds 5 devices and the centres 6}

test centroid-4.3 {a missing netlist fails} -body {
    centroid::device_count [file join $folder absent.spice]
} -returnCodes error -match glob -result {no netlist *}

cleanupTests
