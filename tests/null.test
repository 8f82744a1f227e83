# ----------------------------------------------------------------------------
# null.test
# Known-answer tests of the DVBE null comparison
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. corners dvbe_null.tcl]
set cases [file join $here cases dvbe_null]

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

test null-1.1 {differences of each figure, bench less tight} -body {
    set result [dvbe_null::compare [dvbe_null::read_run [file join $cases bench]] [dvbe_null::read_run [file join $cases tight]]]
    list [near [dict get $result dvbe_straight_null_uv] 0.15] [near [dict get $result dvbe_chopped_null_uv] -0.25] \
        [near [dict get $result dvbe_mean_null_uv] -0.05] [near [dict get $result dvbe_null_worst_uv] -0.25]
} -result {1 1 1 1}

test null-1.2 {the worst difference is found in both orders} -body {
    set result [dvbe_null::compare [dvbe_null::read_run [file join $cases tight]] [dvbe_null::read_run [file join $cases bench]]]
    near [dict get $result dvbe_null_worst_uv] 0.25
} -result 1

test null-2.1 {a figure that is no number fails} -body {
    dvbe_null::read_run [file join $cases broken]
} -returnCodes error -match glob -result {*no number for dvbe_chopped_uv}

test null-2.2 {a folder without a ratio run fails} -body {
    dvbe_null::read_run [file join $cases none]
} -returnCodes error -match glob -result {*holds 0 ratio runs*}

cleanupTests
