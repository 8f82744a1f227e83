# ----------------------------------------------------------------------------
# screen.test
# Known-answer tests of the production screen
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tester screen.tcl]

# Readings from unit currents in nA and a code-7 current in nA
proc readings {units_na code7_na} {
    set list {}
    set code 0
    foreach value [concat $units_na [list $code7_na]] {
        lappend list [list $code [expr {1e-9 * $value}]]
        incr code
    }
    return $list
}

# Seven currents of mean 400 nA, one unit departing by DEPARTURE percent
proc departing {unit departure} {
    set currents {}
    for {set index 0} {$index < 7} {incr index} {
        if {$index == $unit} {
            lappend currents [expr {400.0 * (1.0 + $departure / 100.0)}]
        } else {
            lappend currents [expr {400.0 * (1.0 - $departure / 600.0)}]
        }
    }
    return $currents
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc summary {result} {
    list [dict get $result result] [dict get $result worst_unit] \
        [near [dict get $result spread_pct] [expr {abs([dict get $result departure_pct])}] 1e-12]
}

set limit $screen::spread_limit_pct

# ----------------------------------------------------------------------------
# Known spreads
# ----------------------------------------------------------------------------

test screen-1.1 {equal units pass with no spread} -body {
    set result [screen::judge [readings {400 400 400 400 400 400 400} 0.1]]
    list [dict get $result result] [near [dict get $result spread_pct] 0.0 1e-9] \
        [near [dict get $result mean_na] 400.0 1e-9]
} -result {pass 1 1}

test screen-1.2 {known spread, worst unit last and high} -body {
    set result [screen::judge [readings {398 400 400 400 400 400 406} 0.1]]
    list [dict get $result worst_unit] [near [dict get $result departure_pct] 1.35521 1e-4] \
        [near [dict get $result mean_na] 400.5714 1e-3]
} -result {6 1 1}

test screen-1.3 {known spread, worst unit first and low} -body {
    set result [screen::judge [readings {394 400 400 400 400 400 402} 0.1]]
    list [dict get $result worst_unit] [near [dict get $result departure_pct] -1.35913 1e-4]
} -result {0 1}

test screen-1.4 {worst unit first, just inside the limit} -body {
    summary [screen::judge [readings [departing 0 [expr {0.99 * $limit}]] 0.1]]
} -result {pass 0 1}

test screen-1.5 {worst unit first, just outside the limit} -body {
    summary [screen::judge [readings [departing 0 [expr {1.01 * $limit}]] 0.1]]
} -result {fail 0 1}

test screen-1.6 {worst unit last and low, just inside the limit} -body {
    summary [screen::judge [readings [departing 6 [expr {-0.99 * $limit}]] 0.1]]
} -result {pass 6 1}

test screen-1.7 {worst unit last and low, just outside the limit} -body {
    summary [screen::judge [readings [departing 6 [expr {-1.01 * $limit}]] 0.1]]
} -result {fail 6 1}

# ----------------------------------------------------------------------------
# Code 7
# ----------------------------------------------------------------------------

test screen-2.1 {code 7 just inside its limit passes} -body {
    dict get [screen::judge [readings [departing 3 0.5] [expr {0.95 * $screen::code7_limit_na}]]] result
} -result pass

test screen-2.2 {code 7 over its limit fails} -body {
    set result [screen::judge [readings [departing 3 0.5] [expr {1.05 * $screen::code7_limit_na}]]]
    list [dict get $result result] [string match {code 7 reads*} [dict get $result reason]]
} -result {fail 1}

test screen-2.3 {code 7 over its limit in the other sign fails} -body {
    dict get [screen::judge [readings [departing 3 0.5] [expr {-1.05 * $screen::code7_limit_na}]]] result
} -result fail

# ----------------------------------------------------------------------------
# Broken readings
# ----------------------------------------------------------------------------

set good [readings {400 401 399 400 402 398 400} 0.1]

test screen-3.1 {a non-numeric reading fails} -body {
    set result [screen::judge [lreplace $good 3 3 {3 oops}]]
    list [dict get $result result] [dict get $result reason]
} -result {fail {code 3 reads 'oops', not a current}}

test screen-3.2 {a negative unit current fails} -body {
    dict get [screen::judge [lreplace $good 2 2 {2 -4.0e-7}]] result
} -result fail

test screen-3.3 {a missing current fails} -body {
    set result [screen::judge [lreplace $good 4 4 {4 {}}]]
    list [dict get $result result] [dict get $result reason]
} -result {fail {code 4 reads '', not a current}}

test screen-3.4 {a repeated code fails} -body {
    set result [screen::judge [lreplace $good 3 3 [lindex $good 2]]]
    list [dict get $result result] [dict get $result reason]
} -result {fail {reading for code 2 where code 3 was due}}

test screen-3.5 {too few readings fail} -body {
    set result [screen::judge [lrange $good 0 6]]
    list [dict get $result result] [dict get $result reason]
} -result {fail {expected 8 readings, got 7}}

test screen-3.6 {too many readings fail} -body {
    dict get [screen::judge [concat $good [list {7 1e-10}]]] result
} -result fail

test screen-3.7 {readings out of order fail} -body {
    set swapped [lreplace $good 0 1 [lindex $good 1] [lindex $good 0]]
    dict get [screen::judge $swapped] result
} -result fail

test screen-3.8 {a garbled list fails} -body {
    set text [string range [list {0 4e-7} {1 4e-7}] 0 end-1]
    dict get [screen::judge $text] result
} -result fail

test screen-3.9 {a NaN reading fails} -body {
    dict get [screen::judge [lreplace $good 5 5 {5 NaN}]] result
} -result fail

# ----------------------------------------------------------------------------
# Yield over sample logs
# ----------------------------------------------------------------------------

# Sample logs as ngspice prints them, unit currents in nA and a code-7 current
proc write_samples {folder samples} {
    set sample 0
    foreach currents $samples {
        incr sample
        set path [file join $folder spec atest slow_cold_sample_$sample]
        file mkdir $path
        set handle [open [file join $path command.log] w]
        set names {atest_0_na atest_1_na atest_2_na atest_3_na atest_4_na atest_5_na atest_6_na atest_code7_na}
        foreach value $currents name $names {
            if {$value ne {}} {
                puts $handle "$name = $value"
            }
        }
        close $handle
    }
}

proc yield_run {name samples count} {
    global here
    set folder [makeDirectory $name]
    write_samples $folder $samples
    set log [file join $folder yield.log]
    exec tclsh [file join $here .. tester screen_yield.tcl] $folder $count $log
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)$} $text] {
        dict set figures $key $value
    }
    return $figures
}

test screen-5.1 {yield and largest spread over three samples} -body {
    set outside [expr {400.0 * (1 + 1.5 * $limit / 100)}]
    set figures [yield_run yield_three [list \
        {400 400 400 400 400 400 400 0.1} \
        {398 400 400 400 400 400 406 0.1} \
        [list 400 400 400 $outside 400 400 400 0.1]] 3]
    list [dict get $figures samples] [dict get $figures yield_pct] \
        [near [dict get $figures spread_max_pct] [expr {100 * ($outside / (($outside + 2400) / 7) - 1)}] 1e-4]
} -result {3 66.7 1}

test screen-5.2 {a sample log without a reading fails the run} -body {
    yield_run yield_missing [list {400 400 400 400 400 400 400 0.1} {400 400 400 400 400 400 0.1}] 2
} -returnCodes error -match glob -result {*prints atest_code7_na 0 times*}

test screen-5.3 {fewer sample logs than samples fail the run} -body {
    yield_run yield_short [list {400 400 400 400 400 400 400 0.1}] 2
} -returnCodes error -match glob -result {*found 1 sample logs*}

test screen-5.4 {a garbled reading fails the run} -body {
    yield_run yield_garbled [list {400 400 400 oops 400 400 400 0.1} {400 400 400 400 400 400 400 0.1}] 2
} -returnCodes error -match glob -result {*code 3 reads 'oops'*}

# ----------------------------------------------------------------------------
# Tester sequence
# ----------------------------------------------------------------------------

# Fake tester: forced volts, codes in the order selected, currents by code
namespace eval fake {
    variable log {}
    variable code {}
    variable currents {}
}
proc fake::force {volts} {
    variable log
    lappend log force $volts
}
proc fake::select {value} {
    variable log
    variable code
    lappend log select $value
    set code $value
}
proc fake::measure {} {
    variable code
    variable currents
    return [lindex $currents $code]
}
proc fake::broken {} {
    error "no contact"
}

test screen-4.1 {the sequence forces 0.70 V and steps codes 0 to 7 in order} -body {
    set fake::log {}
    set fake::currents [list 4.00e-7 4.01e-7 3.99e-7 4.00e-7 4.02e-7 3.98e-7 4.00e-7 1.0e-10]
    set result [screen::run fake::force fake::select fake::measure]
    list [dict get $result result] $fake::log
} -result {pass {force 0.70 select 0 select 1 select 2 select 3 select 4 select 5 select 6 select 7}}

test screen-4.2 {the sequence fails a unit far from the mean} -body {
    set fake::currents [list 4.00e-7 4.01e-7 3.99e-7 4.00e-7 [expr {4.0e-7 * (1 + 1.5 * $limit / 100)}] 3.98e-7 4.00e-7 1.0e-10]
    set result [screen::run fake::force fake::select fake::measure]
    list [dict get $result result] [dict get $result worst_unit]
} -result {fail 4}

test screen-4.3 {a failing measure command fails the screen} -body {
    set result [screen::run fake::force fake::select fake::broken]
    list [dict get $result result] [dict get $result reason]
} -result {fail {tester command failed: no contact}}

test screen-4.4 {a measure that returns nothing fails the screen} -body {
    set fake::currents [list 4.00e-7 4.01e-7 3.99e-7]
    dict get [screen::run fake::force fake::select fake::measure] result
} -result fail

cleanupTests
