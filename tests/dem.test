# ----------------------------------------------------------------------------
# dem.test
# Known-answer tests of the DEM measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure dem.tcl]
source [file join $here cases dem_waveform.tcl]
set folder [makeDirectory dem_cases]

# Figures of a synthetic run, judged from the second positioned cycle on
proc measure {name k args} {
    global folder
    set path [file join $folder $name.dat]
    set period 7e-6
    dem_waveform::write $path -k $k -period $period {*}$args
    return [dem::figures [dem::read_data $path] $k $period $period 2]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Clean rotations
# ----------------------------------------------------------------------------

test dem-1.1 {k = 1 rotation has no error and a 2 ns overlap} -body {
    set result [measure clean1 1 -ramp 2.5e-9]
    list [dict get $result function_errors] [near [dict get $result overlap_min_ns] 2.0 0.01] \
        [near [dict get $result overlap_max_ns] 2.0 0.01] [dict get $result transitions]
} -result {0 1 1 28}

test dem-1.2 {k = 2 rotation has no error} -body {
    set result [measure clean2 2]
    list [dict get $result function_errors] [dict get $result transitions]
} -result {0 56}

test dem-1.3 {DVBE mean is read in millivolts} -body {
    near [dict get [measure clean3 1] dvbe_mean_mv] 46.3 0.01
} -result 1

# ----------------------------------------------------------------------------
# Faults that must be counted
# ----------------------------------------------------------------------------

test dem-2.1 {a break before make floats two units and has no overlap} -body {
    set result [measure gap 1 -gap {10 3e-9}]
    list [dict get $result float_count] [dict get $result overlap_min_ns] [expr {[dict get $result function_errors] >= 2}]
} -result {2 0.0 1}

test dem-2.6 {a break in the second cycle is counted in that cycle alone} -body {
    set result [measure gap_second 1 -gap {17 3e-9}]
    list [dict get $result errors_cycle1] [expr {[dict get $result errors_cycle2] >= 2}]
} -result {0 1}

test dem-2.2 {a unit missing from the rotation is counted} -body {
    set result [measure missing 1 -order {0 1 2 3 4 5 0}]
    expr {[dict get $result rotation_errors] >= 2}
} -result 1

test dem-2.3 {a position 2% off in DVBE is one error} -body {
    set result [measure offset 1 -dvbe {9 1.02}]
    list [dict get $result dvbe_errors] [dict get $result function_errors]
} -result {1 1}

test dem-2.4 {a position 0.5% off in DVBE is no error} -body {
    dict get [measure small 1 -dvbe {9 1.005}] dvbe_errors
} -result 0

test dem-2.5 {k = 2 data judged as k = 1 fails the rotation} -body {
    global folder
    set path [file join $folder clean2.dat]
    expr {[dict get [dem::figures [dem::read_data $path] 1 7e-6 7e-6 2] rotation_errors] > 0}
} -result 1

# ----------------------------------------------------------------------------
# Worst overlap in both orders
# ----------------------------------------------------------------------------

test dem-3.1 {short overlap early, long later} -body {
    set result [measure order1 1 -ramps {8 1.25e-9 12 5e-9}]
    list [near [dict get $result overlap_min_ns] 1.0 0.01] [near [dict get $result overlap_max_ns] 4.0 0.01]
} -result {1 1}

test dem-3.2 {long overlap early, short later} -body {
    set result [measure order2 1 -ramps {8 5e-9 12 1.25e-9}]
    list [near [dict get $result overlap_min_ns] 1.0 0.01] [near [dict get $result overlap_max_ns] 4.0 0.01]
} -result {1 1}

# ----------------------------------------------------------------------------
# Deepest dip of a unit's total current
# ----------------------------------------------------------------------------

# Clean k = 1 rotation with a unit's three currents scaled for 0.2 ns just
# after the edge that opens a position: DIPS is {POSITION UNIT FACTOR ...}
proc measure_dipped {name dips} {
    global folder
    set path [file join $folder $name.dat]
    set period 7e-6
    set step [expr {$period / 7}]
    dem_waveform::write $path -k 1 -period $period
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    foreach {position unit factor} $dips {
        set from [expr {$position * $step + 2.0e-9}]
        set to   [expr {$position * $step + 2.2e-9}]
        set columns {}
        foreach column [list i1_$unit i6_$unit it_$unit] {
            lappend columns [lsearch -exact $names $column]
        }
        set index 0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $from && $time <= $to} {
                foreach column $columns {
                    lset row $column [expr {$factor * [lindex $row $column]}]
                }
                lset rows $index $row
            }
            incr index
        }
    }
    set handle [open $path w]
    puts $handle [join [concat [list $names] $rows] \n]
    close $handle
    return [dem::figures [dem::read_data $path] 1 $period $period 2]
}

test dem-5.1 {clean rotation has no dip} -body {
    near [dict get [measure clean5 1] min_dip_pct] 100.0 0.01
} -result 1

test dem-5.2 {shallow dip early, deep dip later} -body {
    set result [measure_dipped dip_order1 {9 2 0.8 15 5 0.6}]
    list [near [dict get $result min_dip_pct] 60.0 0.01] [dict get $result float_count]
} -result {1 0}

test dem-5.3 {deep dip early, shallow dip later} -body {
    set result [measure_dipped dip_order2 {9 2 0.6 15 5 0.8}]
    list [near [dict get $result min_dip_pct] 60.0 0.01] [dict get $result float_count]
} -result {1 0}

test dem-5.4 {a dip below half the mean is also a float} -body {
    set result [measure_dipped dip_float {12 4 0.45}]
    list [near [dict get $result min_dip_pct] 45.0 0.01] [dict get $result float_count]
} -result {1 1}

test dem-5.5 {a break before make dips to zero} -body {
    near [dict get [measure gap5 1 -gap {10 3e-9}] min_dip_pct] 0.0 0.01
} -result 1

# ----------------------------------------------------------------------------
# Phase-change edge and end-of-period samples
# ----------------------------------------------------------------------------

# Three cycles after a settling cycle of phase FIRST, the first of them in the other
# phase, judged at the edge that opens it
proc measure_edge {name k first args} {
    global folder
    set path [file join $folder $name.dat]
    set period 7e-6
    set next [expr {1 - $first}]
    dem_waveform::write $path -k $k -period $period -cycles 3 -phases [list $first $next $next $next] {*}$args
    return [dem::edge_figures [dem::read_data $path] $k $period $period]
}

test dem-6.1 {chopped to straight at k = 1: five units switch with a 2 ns overlap} -body {
    set result [measure_edge edge1 1 1]
    list [dict get $result edge_errors] [dict get $result edge_switching] [dict get $result edge_phase] \
        [near [dict get $result edge_overlap_min_ns] 2.0 0.01] [near [dict get $result edge_dvbe_mv] 46.3 0.01]
} -result {0 5 0 1 1}

test dem-6.2 {straight to chopped at k = 2 reads the chopped phase} -body {
    set result [measure_edge edge2 2 0]
    list [dict get $result edge_errors] [dict get $result edge_switching] [dict get $result edge_phase] \
        [near [dict get $result edge_dvbe_mv] 46.3 0.01]
} -result {0 5 1 1}

test dem-6.3 {a break at the phase change floats the five units} -body {
    set result [measure_edge edge_gap 1 1 -gap {7 3e-9}]
    list [dict get $result edge_floats] [dict get $result edge_overlap_max_ns] [near [dict get $result edge_dip_pct] 0.0 0.01]
} -result {5 0.0 1}

test dem-6.4 {a slow phase change reads its own overlap} -body {
    set result [measure_edge edge_slow 1 1 -ramps {7 5e-9}]
    list [near [dict get $result edge_overlap_min_ns] 4.0 0.01] [near [dict get $result edge_overlap_max_ns] 4.0 0.01]
} -result {1 1}

test dem-6.5 {no phase change at the edge is a rotation error} -body {
    global folder
    set path [file join $folder edge_none.dat]
    dem_waveform::write $path -k 1 -period 7e-6 -cycles 3
    expr {[dict get [dem::edge_figures [dem::read_data $path] 1 7e-6 7e-6] edge_rotation_errors] >= 2}
} -result 1

test dem-6.6 {an end sample 2% off is one error, 0.5% is none} -body {
    list [dict get [measure_edge edge_dvbe 1 1 -dvbe {9 1.02}] edge_dvbe_errors] \
        [dict get [measure_edge edge_dvbe_small 1 1 -dvbe {9 1.005}] edge_dvbe_errors]
} -result {1 0}

test dem-6.7 {end samples of a chopped cycle read in the chopped sense only} -body {
    global folder
    set path [file join $folder chopped.dat]
    dem_waveform::write $path -k 1 -period 7e-6 -cycles 2 -phases {1 1 1} -dvbe {8 1.1}
    set data [dem::read_data $path]
    set samples [dem::end_samples $data 1 7e-6 7e-6 1]
    list [llength $samples] [near [lindex $samples 1] 0.05093 1e-6] [near [lindex $samples 0] 0.0463 1e-6] \
        [catch {dem::sample_spread [dem::end_samples $data 1 7e-6 7e-6 0]}]
} -result {7 1 1 1}

test dem-6.8 {the worst end sample is found in both orders} -body {
    set early [dem::sample_spread {0.9 1.0 1.0 1.05 1.05}]
    set late  [dem::sample_spread {1.05 1.05 1.0 1.0 0.9}]
    list [near [lindex $early 0] 1.0 1e-12] [near [lindex $early 1] -0.1 1e-12] [near [lindex $late 1] -0.1 1e-12]
} -result {1 1 1}

test dem-6.9 {a sample outside the data fails} -body {
    global folder
    dem::end_samples [dem::read_data [file join $folder clean1.dat]] 1 7e-6 21e-6 0
} -returnCodes error -match glob -result {no sample at*}

test dem-6.10 {node levels average the end samples of each side} -body {
    global folder
    set path [file join $folder levels.dat]
    dem_waveform::write $path -k 1 -period 7e-6 -cycles 2 -phases {0 1 1} -dvbe {9 1.7}
    set data [dem::read_data $path]
    lassign [dem::end_levels $data 1 7e-6 7e-6] vbe1 vbe2
    lassign [dem::end_levels $data 1 7e-6 0.0] straight1 straight2
    list [near $vbe1 [expr {0.62 + 0.0463 * 7.7 / 7}] 1e-7] [near $vbe2 0.62 1e-7] \
        [near $straight1 0.62 1e-7] [near $straight2 0.6663 1e-7]
} -result {1 1 1 1}

test dem-6.11 {node levels outside the data fail} -body {
    global folder
    dem::end_levels [dem::read_data [file join $folder clean1.dat]] 1 7e-6 21e-6
} -returnCodes error -match glob -result {no sample at*}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

test dem-4.1 {missing file fails} -body {
    dem::read_data [file join $folder none.dat]
} -returnCodes error -match glob -result {no data file*}

test dem-4.2 {garbled row fails} -body {
    measure garbled 1 -garble {40 {1e-6 0.4e-6 oops}}
} -returnCodes error -match glob -result {line 40 *}

test dem-4.3 {not-a-number value fails} -body {
    set path [file join $folder nan.dat]
    dem_waveform::write $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set row [lindex $lines 30]
    lset lines 30 [lreplace $row 3 3 nan]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    dem::read_data $path
} -returnCodes error -match glob -result {*not a number*}

test dem-4.4 {missing column fails} -body {
    measure dropped 1 -drop vbe2
} -returnCodes error -match glob -result {*no column vbe2}

test dem-4.5 {window outside the data fails} -body {
    global folder
    dem::figures [dem::read_data [file join $folder clean1.dat]] 1 7e-6 7e-6 5
} -returnCodes error -match glob -result {the data cover*}

test dem-4.7 {a time printed twice adds nothing to an integral} -body {
    set times  {0.0 1.0 1.0 2.0}
    set values {1.0 3.0 5.0 5.0}
    list [dem::integral $times $values 0.0 2.0] [dem::integral $times $values 0.5 1.5]
} -result {7.0 3.75}

test dem-4.6 {command line exits non-zero on a broken file} -body {
    global here folder
    set script [file join $here .. bench measure dem.tcl]
    catch {exec tclsh $script [file join $folder none.dat] 1 7e-6 7e-6} message
    string match *error* $message
} -result 1

cleanupTests
