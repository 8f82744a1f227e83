# ----------------------------------------------------------------------------
# sampler.test
# Known-answer tests of the sampling-load measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench measure sampler.tcl]
set cases [file join $here cases sampler]

proc measure {name {window {}}} {
    global cases
    if {$window eq {}} {
        set window $name
    }
    return [sampler::figures [sampler::read_data [file join $cases $name.dat]] \
        [sampler::read_window [file join $cases $window.window]]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test sampler-1.1 {DVBE sampler: each node's error at its own instant} -body {
    set result [measure dvbe_k1]
    list [near [dict get $result vbe1_err_0_uv] -3.0] [near [dict get $result vbe1_err_6_uv] -0.5] \
        [near [dict get $result vbe2_err_0_uv] 0.4] [near [dict get $result dvbe_err_0_uv] 3.4] \
        [dict get $result positions]
} -result {1 1 1 1 7}

test sampler-1.2 {DVBE sampler: worst and mean of a whole cycle} -body {
    set result [measure dvbe_k1]
    list [near [dict get $result vbe1_worst_uv] -3.0] [near [dict get $result vbe1_mean_uv] [expr {-6.5 / 7}]] \
        [near [dict get $result vbe2_worst_uv] 0.4] [near [dict get $result vbe2_mean_uv] [expr {1.6 / 7}]] \
        [near [dict get $result dvbe_worst_uv] 3.4] [near [dict get $result dvbe_mean_uv] [expr {8.1 / 7}]]
} -result {1 1 1 1 1 1}

test sampler-1.3 {the row's figure is the mean of largest magnitude, here DVBE's} -body {
    near [dict get [measure dvbe_k1] settling_error_uv] [expr {8.1 / 7}]
} -result 1

test sampler-1.4 {the twin's sampled DVBE is read in uV} -body {
    near [dict get [measure dvbe_k1] dvbe_twin_uv] 47000.0
} -result 1

test sampler-1.5 {VBE sampler at k = 2 reads both nodes at the VBE1 instant over 14 periods, window as ngspice prints it} -body {
    set result [measure vbe_k2]
    list [dict get $result positions] [near [dict get $result vbe1_worst_uv] -50.0] \
        [near [dict get $result vbe1_mean_uv] [expr {-570.0 / 14}]] [near [dict get $result vbe2_mean_uv] 0.1] \
        [near [dict get $result dvbe_err_5_uv] 50.1] [near [dict get $result settling_error_uv] [expr {570.0 / 14 + 0.1}]]
} -result {14 1 1 1 1 1}

test sampler-1.6 {instants: VBE1 a gap before the period ends, VBE2 a gap before the split} -body {
    set window [dict create k 2 period 4e-6 start 1e-6 split 2e-6 gap 1e-8 kind 0]
    set instants [sampler::instants $window]
    lassign [lindex $instants 0] first1 first2
    lassign [lindex $instants end] last1 last2
    list [llength $instants] [near [expr {1e6 * $first1}] 4.99] [near [expr {1e6 * $first2}] 2.99] \
        [near [expr {1e6 * $last1}] 56.99] [near [expr {1e6 * $last2}] 54.99]
} -result {14 1 1 1 1}

# ----------------------------------------------------------------------------
# Worst and largest in both orders
# ----------------------------------------------------------------------------

test sampler-2.1 {the worst keeps its sign, negative last or first} -body {
    list [sampler::worst {2.0 -3.0}] [sampler::worst {-3.0 2.0}] [sampler::worst {3.0 -2.0}] [sampler::worst {-2.0 3.0}]
} -result {-3.0 -3.0 3.0 3.0}

test sampler-2.2 {VBE1's worst is found last in the cycle} -body {
    near [dict get [measure vbe1_largest] vbe1_worst_uv] -1.5
} -result 1

test sampler-2.3 {VBE2's worst is found first in the cycle} -body {
    near [dict get [measure vbe2_largest] vbe2_worst_uv] 2.0
} -result 1

test sampler-2.4 {the row's figure follows VBE1 when its mean is the largest} -body {
    near [dict get [measure vbe1_largest] settling_error_uv] -1.0
} -result 1

test sampler-2.5 {the row's figure follows VBE2 when its mean is the largest} -body {
    near [dict get [measure vbe2_largest] settling_error_uv] [expr {7.0 / 7}]
} -result 1

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test sampler-3.1 {a missing data file fails} -body {
    sampler::read_data [file join $cases none.dat]
} -returnCodes error -match glob -result {no data file*}

test sampler-3.2 {a value that is no number fails} -body {
    sampler::read_data [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*vbe2_load is not a number*}

test sampler-3.3 {data without the twin's columns fail} -body {
    sampler::read_data [file join $cases no_twin.dat]
} -returnCodes error -match glob -result {*has no column vbe2_twin}

test sampler-3.4 {data that stop before the cycle ends fail} -body {
    measure truncated dvbe_k1
} -returnCodes error -match glob -result {no time point within 1.0 ps of the sampling instant 2.09*}

test sampler-3.5 {a missing window file fails} -body {
    sampler::read_window [file join $cases none.window]
} -returnCodes error -match glob -result {no window file*}

test sampler-3.6 {a window without the sampler kind fails} -body {
    sampler::read_window [file join $cases no_kind.window]
} -returnCodes error -match glob -result {*gives no kind}

test sampler-3.7 {k other than 1 or 2 fails} -body {
    sampler::read_window [file join $cases k3.window]
} -returnCodes error -result {k must be 1 or 2, not 3}

test sampler-3.8 {a sampler kind that is no number fails} -body {
    sampler::read_window [file join $cases text_kind.window]
} -returnCodes error -match glob -result {*kind is not a number: dvbe}

test sampler-3.9 {a split outside the period fails} -body {
    sampler::read_window [file join $cases split_outside.window]
} -returnCodes error -match glob -result {*no phase split within the period*}

test sampler-3.12 {instants 20 ps off the run's time points fail} -body {
    measure dvbe_k1 late
} -returnCodes error -match glob -result {no time point within 1.0 ps of the sampling instant*}

test sampler-3.10 {the bench's script fails on files older than the run} -setup {
    set folder [makeDirectory sampler_stale]
    file copy -force [file join $cases dvbe_k1.dat] [file join $folder sampler.dat]
    file copy -force [file join $cases dvbe_k1.window] [file join $folder sampler.window]
    set started [expr {[clock seconds] + 10}]
    set previous [pwd]
    cd $folder
} -body {
    source [file join $root bench sampler.tcl]
} -cleanup {
    cd $previous
    removeDirectory sampler_stale
} -returnCodes error -result {the run wrote no sampler.dat}

test sampler-3.11 {the bench's script reads a fresh run} -setup {
    set folder [makeDirectory sampler_fresh]
    file copy -force [file join $cases dvbe_k1.dat] [file join $folder sampler.dat]
    file copy -force [file join $cases dvbe_k1.window] [file join $folder sampler.window]
    file mtime [file join $folder sampler.dat] [clock seconds]
    file mtime [file join $folder sampler.window] [clock seconds]
    set started [expr {[clock seconds] - 10}]
    set previous [pwd]
    cd $folder
} -body {
    near [dict get [source [file join $root bench sampler.tcl]] settling_error_uv] [expr {8.1 / 7}]
} -cleanup {
    cd $previous
    removeDirectory sampler_fresh
} -result 1

# ----------------------------------------------------------------------------
# Study of the capacitor
# ----------------------------------------------------------------------------

source [file join $root corners sampler_study.tcl]
set study [file join $cases study]

test sampler-4.1 {crossing: ln|error| linear in 1/Cs between the bracketing points, 1/(0.5 - 0.25 ln2/ln6)} -body {
    lassign [sampler_study::crossing {{1 0.1} {2 0.5} {4 -3.0}}] how cs
    list $how [near $cs 2.479625]
} -result {at 1}

test sampler-4.2 {crossing: the capacitors are sorted, given in either order} -body {
    lassign [sampler_study::crossing {{4 -3.0} {1 0.1} {2 0.5}}] how cs
    list $how [near $cs 2.479625]
} -result {at 1}

test sampler-4.3 {crossing: the first point beyond the limit bounds it, not the last} -body {
    lassign [sampler_study::crossing {{1 0.5} {2 2.0} {4 0.8} {8 9.0}}] how cs
    list $how [expr {$cs > 1 && $cs < 2}]
} -result {at 1}

test sampler-4.4 {crossing: a sweep that is not bracketed says so} -body {
    list [sampler_study::crossing {{0.25 2.0} {0.5 4.0}}] [sampler_study::crossing {{0.25 0.2} {0.5 -0.4}}]
} -result {{below 0.25} {above 0.5}}

test sampler-4.5 {runs are read with their settings, CPU time and points} -body {
    set runs [sampler_study::read_runs [file join $study good]]
    set run [lindex [lsearch -all -inline -index 0 [lmap run $runs {list [dict get $run cs_pf] $run}] 0.5] 0 1]
    list [llength $runs] [dict get $run corner] [dict get $run vbe_sampler] [dict get $run ksel] \
        [dict get $run settling_error_uv] [dict get $run cpu_s] [dict get $run points]
} -result {5 tt 1.0 1.0 -0.2 91.0 12000}

test sampler-4.6 {the report gives the largest capacitor of each sweep} -body {
    set text [sampler_study::report [sampler_study::read_runs [file join $study good]]]
    list [regexp {DVBE\s+1 tt\s+2.48 pF} $text] [regexp {VBE\s+2 tt\s+0.59 pF} $text] [regexp {5 runs, 520 CPU s} $text]
} -result {1 1 1}

test sampler-4.7 {a run without the row's figure fails} -body {
    sampler_study::read_runs [file join $study missing]
} -returnCodes error -match glob -result {*gives no settling_error_uv}

test sampler-4.8 {a header without its corner fails} -body {
    sampler_study::read_runs [file join $study garbled]
} -returnCodes error -match glob -result {*not a corner and its settings}

test sampler-4.10 {a run without the switch width fails} -body {
    sampler_study::read_runs [file join $study no_width]
} -returnCodes error -match glob -result {*gives no switch_um}

test sampler-4.9 {a folder without runs fails} -body {
    sampler_study::read_runs [file join $study none]
} -returnCodes error -match glob -result {*holds no sampler run}

test sampler-4.11 {the same setting in two folders fails} -body {
    sampler_study::read_runs [list [file join $study good] [file join $study good]]
} -returnCodes error -match glob -result {two runs share the setting*}

test sampler-4.10 {a single capacitor has no crossing} -body {
    sampler_study::crossing {{1 0.5}}
} -returnCodes error -result {a sweep of 1 capacitors has no crossing}

cleanupTests
