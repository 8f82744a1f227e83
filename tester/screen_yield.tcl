#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# screen_yield.tcl
# Screen yield over a mismatch run of the atest bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here screen.tcl]

proc fail {message} {
    puts stderr "screen_yield: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh screen_yield.tcl RUN_FOLDER SAMPLES LOG"
}
lassign $argv run_folder samples log_path

# ----------------------------------------------------------------------------
# Readings of each sample
# ----------------------------------------------------------------------------

set logs [lsort -dictionary [glob -nocomplain -directory [file join $run_folder spec atest] *_sample_*/command.log]]
if {$samples < 2} {
    fail "a spread needs at least two samples"
}
if {[llength $logs] != $samples} {
    fail "found [llength $logs] sample logs in $run_folder, not $samples"
}

set lines {}
set spreads {}
set passed 0
foreach path $logs {
    set sample [lindex [regexp -inline {_sample_(\d+)} $path] 1]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set readings {}
    foreach code {0 1 2 3 4 5 6 7} name {atest_0_na atest_1_na atest_2_na atest_3_na atest_4_na atest_5_na
                                          atest_6_na atest_code7_na} {
        set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $matches] != 2} {
            fail "sample $sample prints $name [expr {[llength $matches] / 2}] times"
        }
        set value [lindex $matches 1]
        if {[string is double -strict $value]} {
            set value [expr {1e-9 * $value}]
        }
        lappend readings [list $code $value]
    }
    set result [screen::judge $readings]
    if {![dict exists $result spread_pct]} {
        fail "sample $sample: [dict get $result reason]"
    }
    lappend spreads [dict get $result spread_pct]
    if {[dict get $result result] eq "pass"} {
        incr passed
    }
    lappend lines [format "%-8s %-5s %8.4f %4d %9.4f  %s" $sample [dict get $result result] \
        [dict get $result spread_pct] [dict get $result worst_unit] [dict get $result code7_na] [dict get $result reason]]
}

# ----------------------------------------------------------------------------
# Yield and spread
# ----------------------------------------------------------------------------

set count [llength $spreads]
set mean [expr {[tcl::mathop::+ {*}$spreads] / $count}]
set sum 0.0
foreach value $spreads {
    set sum [expr {$sum + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($count - 1))}]

set handle [open $log_path w]
puts $handle "sample   screen spread_pct unit code7_na  reason"
puts $handle [join $lines \n]
puts $handle ""
puts $handle [format "samples            = %d" $count]
puts $handle [format "yield_pct          = %.1f" [expr {100.0 * $passed / $count}]]
puts $handle [format "spread_max_pct     = %.4f" [tcl::mathfunc::max {*}$spreads]]
puts $handle [format "spread_mean_pct    = %.4f" $mean]
puts $handle [format "spread_sigma_pct   = %.4f" $sigma]
puts $handle [format "spread_3sigma_pct  = %.4f" [expr {$mean + 3.0 * $sigma}]]
puts $handle [format "spread_limit_pct   = %.4f" $screen::spread_limit_pct]
puts $handle [format "code7_limit_na     = %.4f" $screen::code7_limit_na]
close $handle

set handle [open $log_path r]
puts [read $handle]
close $handle
