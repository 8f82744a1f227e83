# ----------------------------------------------------------------------------
# model.test
# Known-answer tests of the model bench's measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure model.tcl]
source [file join $here cases model_tables.tcl]
set folder [makeDirectory model_cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set wanted {position shift v1 v2 bus1 bus2}
for {set unit 0} {$unit < 7} {incr unit} {
    lappend wanted s1_$unit s6_$unit st_$unit
}

# Parameters of a synthetic operating-point table
proc parameters {name args} {
    global folder wanted
    set path [file join $folder $name.dat]
    model_tables::units $path {*}$args
    model_tables::nodes [file join $folder nodes.dat]
    set nodes [model::read_table [file join $folder nodes.dat] frequency {node1 node2}]
    return [model::unit_parameters [model::read_table $path position $wanted] $nodes 27]
}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

# The single unit's side sits near 0.0265 ln(0.4 uA / 2e-17 A) = 0.62855 V
test model-1.1 {unit currents come back to the bus references} -body {
    set result [parameters clean]
    list [near [dict get $result unit_current_vbe1\[1\]] [model_tables::current1 1] 1e-9] \
        [near [dict get $result unit_current_vbe2\[5\]] [model_tables::current2 5] 1e-9] \
        [near [dict get $result unit_current_test\[6\]] [expr {0.99 * [model_tables::current1 6]}] 1e-9] \
        [near [dict get $result reference_voltage_vbe1] 0.62855 1e-5]
} -result {1 1 1 1}

test model-1.2 {output resistance of each switch} -body {
    set result [parameters clean]
    list [near [dict get $result output_resistance_vbe1\[2\]] [model_tables::resistance1 2] 1e-6] \
        [near [dict get $result output_resistance_vbe2\[4\]] [model_tables::resistance2 4] 1e-6]
} -result {1 1}

test model-1.3 {leakage of each bus with its sign} -body {
    set result [parameters clean]
    list [near [dict get $result leakage_vbe1] 2e-12 1e-6] [near [dict get $result leakage_vbe2] -5e-13 1e-6]
} -result {1 1}

test model-1.4 {ideality and saturation current of each side} -body {
    set result [parameters clean]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [near [dict get $result ideality_vbe1] [expr {0.0265 / $thermal}] 1e-9] \
        [near [dict get $result ideality_vbe2] [expr {0.0265 / $thermal}] 1e-9] \
        [near [dict get $result saturation_current_vbe1] 2e-17 1e-8] \
        [near [dict get $result saturation_current_vbe2] 2e-17 1e-8] \
        [near [dict get $result node_capacitance_vbe2] 1.06e-12 1e-12]
} -result {1 1 1 1 1}

test model-1.5 {a position left out fails} -body {
    parameters skipped -skip 4
} -returnCodes error -result {no operating point at position 3}

test model-1.6 {a garbled value fails} -body {
    parameters garbled -garble {5 {4 0 0.62 0.67 nan}}
} -returnCodes error -match glob -result {line 6 of * has 5 values, not 27}

test model-1.7 {a missing column fails} -body {
    parameters dropped -drop s6_3
} -returnCodes error -match glob -result {data file * has no column s6_3}

test model-1.8 {a missing file fails} -body {
    model::read_table [file join $folder none.dat] position {position}
} -returnCodes error -match glob -result {no data file *}

test model-1.9 {a position with its bus currents exchanged fails} -body {
    parameters swapped -swap 3
} -returnCodes error -match glob -result {position 2 carries * A on VBE1 and * A on VBE2}

# ----------------------------------------------------------------------------
# Transition charges
# ----------------------------------------------------------------------------

set charges {{-3e-16 -2e-15} {1e-16 4e-16} {0 0} {5e-17 -1e-16} {0 0} {-2e-16 1e-15} {7e-16 -7e-16}}
set step 2.18e-6

test model-2.1 {each transition's charge is recovered with its sign} -body {
    set parameters [parameters clean]
    model_tables::steer [file join $folder steer.dat] $step $charges
    set data [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set result [model::transition_charges $parameters $data 0.0 $step 100e-9]
    set found {}
    for {set position 0} {$position < 7} {incr position} {
        lassign [lindex $charges $position] q1 q2
        lappend found [expr {abs([dict get $result transition_charge_vbe1\[$position\]] - $q1) < 2e-19
            && abs([dict get $result transition_charge_vbe2\[$position\]] - $q2) < 2e-19}]
    }
    set found
} -result {1 1 1 1 1 1 1}

test model-2.6 {chopped: each transition's charge is recovered under its chopped name} -body {
    set parameters [parameters clean]
    model_tables::steer [file join $folder chopped.dat] $step $charges 1
    set data [model::read_table [file join $folder chopped.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set result [model::transition_charges $parameters $data 0.0 $step 100e-9 1]
    set found [dict exists $result transition_charge_vbe1\[0\]]
    for {set position 0} {$position < 7} {incr position} {
        lassign [lindex $charges $position] q1 q2
        lappend found [expr {abs([dict get $result chopped_transition_charge_vbe1\[$position\]] - $q1) < 2e-19
            && abs([dict get $result chopped_transition_charge_vbe2\[$position\]] - $q2) < 2e-19}]
    }
    set found
} -result {0 1 1 1 1 1 1 1}

test model-2.7 {chopped data read as straight leave the unit currents in the charges} -body {
    set data [model::read_table [file join $folder chopped.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set result [model::transition_charges [parameters clean] $data 0.0 $step 100e-9]
    expr {abs([dict get $result transition_charge_vbe1\[0\]]) > 1e-13}
} -result 1

test model-2.2 {a window that ends inside a transition takes part of its charge} -body {
    set data [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set result [model::transition_charges [parameters clean] $data 0.0 $step 2e-9]
    list [near [dict get $result transition_charge_vbe1\[0\]] -1.5e-16 1e-3] \
        [near [dict get $result transition_charge_vbe2\[5\]] 5e-16 1e-3]
} -result {1 1}

test model-2.4 {windows beyond the data fail} -body {
    set data [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    model::transition_charges [parameters clean] $data 2.1e-6 $step 100e-9
} -returnCodes error -match glob -result {the data cover *}

test model-2.5 {a transition window longer than a position fails} -body {
    set data [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    model::transition_charges [parameters clean] $data 0.0 $step 3e-6
} -returnCodes error -result {a transition window of 3e-6 s does not fit a position of 2.18e-6 s}

test model-2.8 {a transition that ends late is taken whole over the period, and half over 100 ns} -body {
    set parameters [parameters clean]
    model_tables::steer [file join $folder late.dat] $step $charges 0 0.5
    set data [model::read_table [file join $folder late.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set whole [model::transition_charges $parameters $data 0.0 $step $step]
    set early [model::transition_charges $parameters $data 0.0 $step 100e-9]
    list [near [dict get $whole transition_charge_vbe1\[0\]] -3e-16 1e-3] \
        [near [dict get $whole transition_charge_vbe2\[6\]] -7e-16 1e-3] \
        [near [dict get $early transition_charge_vbe1\[0\]] -1.5e-16 1e-3] \
        [near [dict get $early transition_charge_vbe2\[6\]] -3.5e-16 1e-3]
} -result {1 1 1 1}

test model-2.9 {the later half of each period: nothing when settled, the late share when not} -body {
    set parameters [parameters clean]
    set start [expr {$step / 2 - 1e-9}]
    set length [expr {$step / 2}]
    set settled [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set late [model::read_table [file join $folder late.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set quiet [model::transition_charges $parameters $settled $start $step $length]
    set found [model::transition_charges $parameters $late $start $step $length]
    set largest 0.0
    dict for {name value} $quiet {
        set largest [expr {max($largest, abs($value))}]
    }
    list [expr {$largest < 2e-19}] \
        [near [dict get $found transition_charge_vbe1\[5\]] -1e-16 1e-3] \
        [near [dict get $found transition_charge_vbe2\[5\]] 5e-16 1e-3]
} -result {1 1 1}

test model-2.10 {settled residue: nothing beyond the unit currents when every transition is early} -body {
    set data [model::read_table [file join $folder steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    expr {[model::settled_residue [parameters clean] $data 0.0 $step] < 1e-9}
} -result 1

# Position 6 puts 3.5e-16 C late on VBE1, against the single unit's 0.412 uA
test model-2.11 {settled residue: the largest late share against its half period's charge} -body {
    set data [model::read_table [file join $folder late.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set current [expr {[model_tables::current1 6] - 2e-4 / [model_tables::resistance1 6] + [model_tables::leakage1]}]
    set expected [expr {3.5e-16 / ($current * $step / 2 + 3.5e-16)}]
    near [model::settled_residue [parameters clean] $data 0.0 $step] $expected 1e-3
} -result 1

# Position 0 puts 1e-15 C late on VBE2, against the six units' current
test model-2.14 {settled residue: the largest late share, early and on VBE2} -body {
    set charges2 {{0 2e-15} {1e-16 1e-16} {1e-16 1e-16} {1e-16 1e-16} {1e-16 1e-16} {1e-16 1e-16} {1e-16 1e-16}}
    model_tables::steer [file join $folder early.dat] $step $charges2 0 0.5
    set data [model::read_table [file join $folder early.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set current [model_tables::leakage2]
    for {set unit 1} {$unit < 7} {incr unit} {
        set current [expr {$current + [model_tables::current2 $unit] + 1e-4 / [model_tables::resistance2 $unit]}]
    }
    set expected [expr {1e-15 / ($current * $step / 2 + 1e-15)}]
    near [model::settled_residue [parameters clean] $data 0.0 $step] $expected 1e-3
} -result 1

test model-2.12 {settled residue: a bus column missing fails} -body {
    set data [model::read_table [file join $folder late.dat] time {time bus1 vbe1 vbe2} 1]
    model::settled_residue [parameters clean] $data 0.0 $step
} -returnCodes error -match glob -result {*bus2*}

test model-2.13 {settled residue: a rotation beyond the data fails} -body {
    set data [model::read_table [file join $folder late.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    model::settled_residue [parameters clean] $data 1e-6 $step
} -returnCodes error -match glob -result {the data cover *}

test model-2.3 {time running backwards fails} -body {
    set path [file join $folder backwards.dat]
    model_tables::write_text $path "time bus1\n0 1\n2e-9 1\n1e-9 1\n"
    model::read_table $path time {time bus1} 1
} -returnCodes error -result "line 4 of $folder/backwards.dat: time runs backwards or is no number"

# ----------------------------------------------------------------------------
# Ratios and the worst deviation
# ----------------------------------------------------------------------------

test model-3.1 {window charges and ratios of a known current} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6}
    set first [model::window_charges $times {1e-6 1e-6 1e-6 1e-6 1e-6} 0 2e-6 2]
    set second [model::window_charges $times {6e-6 6e-6 3e-6 3e-6 3e-6} 0 2e-6 2]
    lmap ratio [model::ratios $first $second] {format %.6f $ratio}
} -result {5.250000 3.000000}

test model-3.2 {worst deviation: the larger magnitude wins, early and negative} -body {
    lassign [model::worst_deviation {5.994 6.0006 6.0} {6.0 6.0 6.0}] worst where
    list [format %.4f $worst] $where
} -result {-0.1000 0}

test model-3.3 {worst deviation: the larger magnitude wins, late and positive} -body {
    lassign [model::worst_deviation {5.9994 6.0 6.006} {6.0 6.0 6.0}] worst where
    list [format %.4f $worst] $where
} -result {0.1000 2}

test model-3.6 {cycle deviation over two rotations, high and low} -body {
    set ones [lrepeat 14 1e-13]
    list [format %.4f [model::cycle_deviation $ones [lrepeat 14 6.006e-13]]] \
        [format %.4f [model::cycle_deviation $ones [lrepeat 14 5.994e-13]]]
} -result {0.1000 -0.1000}

test model-3.7 {cycle deviation weighs each window by its charge} -body {
    set first  {1e-13 1e-13 1e-13 1e-13 1e-13 1e-13 2e-13}
    set second {6e-13 6e-13 6e-13 6e-13 6e-13 6e-13 12.084e-13}
    format %.4f [model::cycle_deviation $first $second]
} -result 0.1750

test model-3.8 {a cycle that is not whole rotations fails} -body {
    model::cycle_deviation [lrepeat 13 1e-13] [lrepeat 13 6e-13]
} -returnCodes error -result {a cycle of 13 and 13 windows is not whole rotations}

test model-3.9 {a cycle with a window without charge fails} -body {
    model::cycle_deviation [lreplace [lrepeat 7 1e-13] 3 3 0] [lrepeat 7 6e-13]
} -returnCodes error -match glob -result {a window holds no charge*}

test model-3.10 {sides of unequal length fail} -body {
    model::cycle_deviation [lrepeat 7 1e-13] [lrepeat 14 6e-13]
} -returnCodes error -result {a cycle of 7 and 14 windows is not whole rotations}

test model-3.4 {a window without charge fails} -body {
    model::ratios {1e-13 0} {6e-13 6e-13}
} -returnCodes error -match glob -result {a window holds no charge*}

test model-3.5 {lists of unequal length fail} -body {
    model::worst_deviation {6.0 6.0} {6.0}
} -returnCodes error -result {2 ratios can't be held against 1}

# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

proc windows {count {units {0 1 2 3 4 5 6}}} {
    set text "other line\n"
    set index 0
    for {set n 0} {$n < $count} {incr n} {
        append text "window $n [lindex $units [expr {$n % [llength $units]}]] 5.977 8.7e-13 5.2e-12 8.7e-13 5.2e-12 1e-16 -2e-17\n"
    }
    return $text
}

test model-4.1 {fourteen windows are read} -body {
    set windows [model::read_windows [windows 14] 14]
    list [llength $windows] [dict get [lindex $windows 13] charge2]
} -result {14 5.2e-12}

test model-4.2 {a short run fails} -body {
    model::read_windows [windows 13] 14
} -returnCodes error -result {the model printed 13 windows, not 14}

test model-4.3 {units out of order fail} -body {
    model::read_windows [windows 7 {0 2 1 3 4 5 6}] 7
} -returnCodes error -result {model window 1 holds unit 2, not 1}

test model-4.4 {a garbled window fails} -body {
    model::read_windows "window 0 0 5.98 8.7e-13 x 1 1 1 1\n" 1
} -returnCodes error -match glob -result {model window line holds no number*}

# ----------------------------------------------------------------------------
# Sensing pair mismatch
# ----------------------------------------------------------------------------

proc case {name} {
    global here
    set handle [open [file join $here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc library {draw} {
    global folder
    set path [file join $folder hbt.lib]
    model_tables::hbt_library $path $draw
    return [case_text $path]
}

proc case_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test model-5.1 {ten npn13G2 a side in the extracted npn_pair} -body {
    model::pair_devices [case npn_pair_extracted.spice]
} -result 10

test model-5.2 {a side short of a device fails, VBE2 side} -body {
    model::pair_devices [regsub -line {^X5 .*$} [case npn_pair_extracted.spice] {}]
} -returnCodes error -result {npn_pair has 10 npn13G2 on VBE1 and 9 on VBE2}

test model-5.3 {a side short of a device fails, VBE1 side} -body {
    model::pair_devices [regsub -line {^X0 .*$} [case npn_pair_extracted.spice] {}]
} -returnCodes error -result {npn_pair has 9 npn13G2 on VBE1 and 10 on VBE2}

test model-5.4 {area sigma of npn13G2, not of the subcircuit before it} -body {
    list [model::area_sigma [library {agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))}]] \
        [model::area_sigma [library {agauss(1,0.05,(mm_ok!=1?0:1))}]]
} -result {0.1 0.05}

test model-5.5 {a draw given as three sigma fails} -body {
    model::area_sigma [library {agauss(1, 0.3, 3)}]
} -returnCodes error -match glob -result {npn13G2 of the HBT mismatch library has no area draw *}

test model-5.6 {a library without npn13G2 fails} -body {
    model::area_sigma [string map {{npn13G2 c b e bn} {npn13G2v c b e bn}} [library {agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))}]]
} -returnCodes error -result {the HBT mismatch library has no subcircuit npn13G2}

test model-5.7 {a sigma that is no number fails} -body {
    model::area_sigma [library {agauss(1, x1, (mm_ok != 1 ? 0 : 1))}]
} -returnCodes error -result {npn13G2 of the HBT mismatch library draws its area with a sigma of x1}

cleanupTests
