# ----------------------------------------------------------------------------
# wakeup.test
# Wake-up ratio and DEM_OK figures on synthetic runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure wakeup.tcl]
source [file join $here cases wakeup waveform.tcl]
set top [makeDirectory wakeup_cases]

proc run_case {name args} {
    global top
    set folder [file join $top $name]
    file mkdir $folder
    wakeup_case::write $folder {*}$args
    set data [dem::read_columns [file join $folder wakeup.dat] {time ie1 ie2 dem_ok rst_n}]
    return [wakeup::figures $data [wakeup::read_timing [file join $folder wakeup.timing]]]
}

proc figure {figures name {digits 3}} {
    return [format %.${digits}f [dict get $figures $name]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test wakeup-1.1 {a clean wake-up reads no DEM_OK error} -body {
    dict get [run_case clean] dem_ok_errors
} -result 0

test wakeup-1.2 {six-unit charge 50 ppm high reads +50 ppm in the vouched cycle} -body {
    set figures [run_case high scale2 [expr {1 + 50e-6}]]
    list [figure $figures vouched_ratio_ppm] [dict get $figures vouched_cycle] \
        [expr {abs([dict get $figures steady_ratio_err_pct]) < 1e-9}]
} -result {50.000 1 1}

test wakeup-1.3 {single-side charge 50 ppm high reads -50 ppm, not +50} -body {
    figure [run_case single scale1 [expr {1 + 50e-6}]] vouched_ratio_ppm 1
} -result -50.0

test wakeup-1.4 {a 30 ppm low cycle reads -30 ppm} -body {
    figure [run_case low scale2 [expr {1 - 30e-6}]] vouched_ratio_ppm
} -result -30.000

test wakeup-1.5 {the release is read from the reset's rise after EN} -body {
    figure [run_case release] release_us 2
} -result 0.20

# ----------------------------------------------------------------------------
# DEM_OK against the table
# ----------------------------------------------------------------------------

test wakeup-2.1 {DEM_OK that never falls gives two errors} -body {
    dict get [run_case stuck ok_fall 1.0] dem_ok_errors
} -result 2

test wakeup-2.2 {DEM_OK falling a DEM period late misses its fall at once} -body {
    dict get [run_case slow_fall ok_fall 20.85e-6] dem_ok_errors
} -result 1

test wakeup-2.3 {a release that leaves no whole period at position 0 moves the first whole cycle on} -body {
    dict get [run_case late release 21.6e-6] dem_ok_errors
} -result 1

test wakeup-2.4 {a release within the guard of an edge accepts either start} -body {
    dict get [run_case close release 21.503e-6] dem_ok_errors
} -result 0

test wakeup-2.5 {DEM_OK rising a cycle late vouches for nothing in the run} -body {
    run_case never ok_rise 39.5e-6
} -returnCodes error -match glob -result {*vouches for no cycle*}

test wakeup-2.6 {EN falling before the read after the steady cycle expects it low} -body {
    wakeup::expected [dict create tdrop 18.0e-6 tdem 1e-6 tsample 7e-6] {10.5e-6 17.5e-6 24.5e-6 31.5e-6} 24.5e-6
} -result {0 0 1}

test wakeup-2.7 {EN falling after the read after the steady cycle expects it high} -body {
    wakeup::expected [dict create tdrop 19.8e-6 tdem 1e-6 tsample 7e-6] {10.5e-6 17.5e-6 24.5e-6 31.5e-6} 24.5e-6
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

test wakeup-3.1 {a reset that never rises fails} -body {
    run_case no_release release 1.0
} -returnCodes error -match glob -result {*never released*}

test wakeup-3.2 {a missing DEM_OK column fails} -body {
    run_case no_ok columns {ie1 ie2 rst_n}
} -returnCodes error -match glob -result {*no column dem_ok*}

test wakeup-3.3 {data that end before the cycle after the steady one fail} -body {
    run_case short stop 20e-6
} -returnCodes error -match glob -result {*before the cycle after the steady one*}

test wakeup-3.4 {a garbled timing file fails} -body {
    set path [file join $top garbled.timing]
    set handle [open $path w]
    puts $handle "0 1.0 0.5e-6 1e-6 7e-6 10.5x-6 19.8e-6 20.8e-6 33.05e-6"
    close $handle
    wakeup::read_timing $path
} -returnCodes error -match glob -result {*tjudge is not a number*}

test wakeup-3.5 {EN falling inside the steady cycle fails} -body {
    set path [file join $top early.timing]
    set handle [open $path w]
    puts $handle "0 1.0 0.5e-6 1e-6 7e-6 10.5e-6 15.0e-6 20.8e-6 33.05e-6"
    close $handle
    wakeup::read_timing $path
} -returnCodes error -match glob -result {*after the steady cycle*}

test wakeup-3.6 {a missing timing file fails} -body {
    wakeup::read_timing [file join $top none.timing]
} -returnCodes error -match glob -result {no timing file*}

cleanupTests
