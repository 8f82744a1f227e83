# ----------------------------------------------------------------------------
# cost.test
# Known-answer tests of the cost and null-check scripts
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. corners null_compare.tcl]
source [file join $here .. corners cost_table.tcl]
source [file join $here .. corners step_study.tcl]
set cases [file join $here cases]
set null_cases [file join $cases null_compare]

proc misses {lines} {
    set found {}
    foreach line $lines {
        if {[string match "* MISS" $line] || [string match "*missing in the change*" $line]} {
            lappend found [lindex $line 0] [lindex $line 1]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Null comparison
# ----------------------------------------------------------------------------

test null-compare-1.1 {figures moved just inside their floors pass} -body {
    lassign [null_compare::compare [file join $null_cases reference] [file join $null_cases same]] lines count
    list $count [misses $lines]
} -result {0 {}}

test null-compare-1.2 {every figure past its floor is a miss, and the spread of the samples} -body {
    lassign [null_compare::compare [file join $null_cases reference] [file join $null_cases moved]] lines count
    list $count [lsort [misses $lines]]
} -result {7 {dvbe_mean_uv dvbe_mean_uv edge_overlap_min_ns idd_ua pin_errors ratio_dev_pct ratio_err_pct sample_spread sopra_ratio/spec/model/tt sopra_ratio/spec/ratio/slow_cold_ksel_1_sample_3 sopra_ratio/spec/ratio/tt_ksel_0 sopra_ratio/spec/ratio/tt_ksel_0 sopra_ratio/spec/ratio/tt_ksel_0 sopra_ratio/spec/supply/tt_ksel_0}}

test null-compare-1.3 {the difference is the change less the reference} -body {
    lassign [null_compare::compare [file join $null_cases reference] [file join $null_cases moved]] lines
    set line [lsearch -inline $lines {sopra_ratio/spec/supply/tt_ksel_0 *}]
    expr {abs([lindex $line 4] - 0.02) < 1e-9}
} -result 1

test null-compare-1.4 {the comparison is held in both orders} -body {
    lassign [null_compare::compare [file join $null_cases moved] [file join $null_cases reference]] lines count
    set count
} -result 7

test null-compare-1.5 {a figure new in the change is listed and not held} -body {
    lassign [null_compare::compare [file join $null_cases reference] [file join $null_cases same]] lines
    llength [lsearch -all -inline $lines {*edge_dip_pct*new in the change}]
} -result 1

test null-compare-2.1 {a run that the change lacks is a miss} -body {
    lassign [null_compare::compare [file join $null_cases reference] [file join $null_cases lacking]] lines count
    list $count [misses $lines]
} -result {1 {sopra_ratio/spec/supply/tt_ksel_0 missing}}

test null-compare-2.2 {a figure of no known kind fails} -body {
    null_compare::compare [file join $null_cases unknown] [file join $null_cases reference]
} -returnCodes error -result {figure mystery_figure is of no known kind}

test null-compare-2.3 {a folder without runs fails} -body {
    null_compare::compare [file join $cases step_study] [file join $null_cases reference]
} -returnCodes error -match glob -result {*holds no run folders}

test null-compare-3.1 {one unit in the last printed digit} -body {
    set digits {}
    foreach {value expected} {0.0043 1e-4 -1.48e-5 1e-7 57135 1.0} {
        lappend digits [expr {abs([null_compare::last_digit $value] / $expected - 1) < 1e-9}]
    }
    set digits
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Cost table
# ----------------------------------------------------------------------------

test cost-table-1.1 {runs, points and analysis time summed per bench, faults apart} -body {
    set table [cost_table::table [file join $cases cost_table runs]]
    set rows {}
    foreach line [split $table \n] {
        if {[regexp {^(.*\S)\s+(\d+)\s+(\d+)\s+([0-9.]+)\s+[0-9.]+$} $line -> bench runs points analysis]} {
            lappend rows [list $bench $runs $points $analysis]
        }
    }
    set rows
} -result {{{sopra_ratio fault steer_pullup_long (model)} 1 50 1.5} {{sopra_ratio logic_tb} 1 0 0.0} {{sopra_ratio model} 1 50 1.5} {{sopra_ratio ratio} 2 400 6.5}}

test cost-table-1.2 {the total row sums every bench} -body {
    regexp -line {^total\s+(\d+)\s+([0-9.]+)} [cost_table::table [file join $cases cost_table runs]] -> points analysis
    list $points $analysis
} -result {500 9.5}

test cost-table-2.2 {a CPU file that holds no seconds fails} -body {
    cost_table::table [file join $cases cost_table garbled]
} -returnCodes error -match glob -result {*ratio.cpu holds no user and system seconds}

test cost-table-2.1 {a folder without runs fails} -body {
    cost_table::table [file join $cases step_study]
} -returnCodes error -match glob -result {*holds no run folders}

# ----------------------------------------------------------------------------
# Step study
# ----------------------------------------------------------------------------

# k = 1: DEMCLK rises at 2.18 us and every 4.36 us, falls halfway between
set tdem [expr {30.517578125e-6 / 7}]
set rise [expr {0.5 * $tdem}]
set fall [expr {$rise + 0.5 * $tdem}]

test step-study-1.1 {each step is put in its place and its decade} -body {
    set times [list 0 5e-9 25e-9 [expr {$rise - 1e-9}] [expr {$rise + 5e-12}] [expr {$rise + 5.5e-11}] \
        [expr {$rise + 6e-11}] [expr {$rise + 0.5e-6}] [expr {$rise + 0.505e-6}] [expr {$fall - 1e-9}] \
        [expr {$fall + 3e-9}]]
    set result [step_study::study $times 1 20e-9]
    dict with result {}
    list $steps $place_start $place_rising $place_falling $place_maximum $place_elsewhere \
        $size_under_10ps $size_10ps_100ps $size_100ps_1ns $size_1ns_10ns $size_over_10ns
} -result {10 1 3 1 4 1 1 1 0 4 4}

test step-study-1.2 {points per rising edge from the run's length} -body {
    set times [list 0 [expr {$rise + 1e-9}] [expr {$rise + $tdem + 1e-9}] [expr {$rise + $tdem + 2e-9}]]
    set result [step_study::study $times 1 20e-9]
    list [dict get $result rising_edges] [dict get $result per_rising_edge]
} -result {2 0.5}

test step-study-2.1 {time that runs backwards fails} -body {
    step_study::study [step_study::read_times [file join $cases step_study backwards.dat]] 1 20e-9
} -returnCodes error -match glob -result {time does not rise*}

test step-study-2.2 {a time that is no number fails} -body {
    step_study::read_times [file join $cases step_study garbled.dat]
} -returnCodes error -match glob -result {*not a number: x}

test step-study-2.3 {a file without a leading time column fails} -body {
    step_study::read_times [file join $cases step_study no_time.dat]
} -returnCodes error -match glob -result {*does not begin with a time column}

test step-study-2.4 {k other than 1 or 2 fails} -body {
    step_study::study {0 1e-9} 3 20e-9
} -returnCodes error -result {k must be 1 or 2, not 3}

cleanupTests
