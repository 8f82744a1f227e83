# ----------------------------------------------------------------------------
# power_study.test
# Power-down table and wake-up sweep from recorded run folders
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. corners wakeup_sweep.tcl]
set cases [file join $here cases]
set top [makeDirectory power_study_cases]

proc row_of {rows corner clocks} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row clocks] eq $clocks} {
            return $row
        }
    }
    error "no row $corner $clocks"
}

# A copy of a case folder with one file removed or replaced
proc spoiled {name path {text {}}} {
    global cases top
    set copy [file join $top [clock clicks]]
    file copy [file join $cases $name] $copy
    if {$text eq {}} {
        file delete [file join $copy $path]
    } else {
        set handle [open [file join $copy $path] w]
        puts $handle $text
        close $handle
    }
    return $copy
}

# ----------------------------------------------------------------------------
# Power-down table
# ----------------------------------------------------------------------------

test power_study-1.1 {clocks stopped take the ngspice sequencer at the corner} -body {
    lassign [power_down::table [file join $cases power_down]] rows
    set row [row_of $rows fast_hot stopped]
    list [dict get $row core] [dict get $row sequencer] [dict get $row total] [dict get $row source]
} -result {112 40 152 {kit cells in ngspice}}

test power_study-1.2 {clocks running add the Liberty's activity to the corner's leakage} -body {
    lassign [power_down::table [file join $cases power_down]] rows
    set row [row_of $rows fast_hot running]
    list [dict get $row cells] [format %.4f [dict get $row sequencer]] [format %.4f [dict get $row total]]
} -result {264 1301.7733 1653.7733}

test power_study-1.3 {six rows in corner order, the Liberty's leakage and activity} -body {
    lassign [power_down::table [file join $cases power_down]] rows liberty
    list [lmap row $rows {dict get $row corner}] [format %.4f [lindex $liberty 0]] [format %.4f [lindex $liberty 1]]
} -result {{tt tt slow_cold slow_cold fast_hot fast_hot} 38.4167 1261.7733}

test power_study-1.4 {a missing core run fails} -body {
    power_down::table [spoiled power_down core/spec/powerdown/slow_cold_clocks_1.0/command.log]
} -returnCodes error -match glob -result {*no command log*}

test power_study-1.5 {a garbled share fails} -body {
    power_down::table [spoiled power_down core/spec/powerdown/tt_clocks_0.0/command.log "total_na = 28\nbias_na = 1.x"]
} -returnCodes error -match glob -result {*no number for bias_na*}

test power_study-1.6 {a header without the corner fails} -body {
    power_down::table [spoiled power_down logic/spec/powerdown_logic/tt/header.spice ".temp 27"]
} -returnCodes error -match glob -result {*does not begin with the corner*}

test power_study-1.7 {a missing sequencer run fails} -body {
    set copy [spoiled power_down logic/spec/powerdown_logic/fast_hot/command.log]
    file delete -force [file join $copy logic spec powerdown_logic fast_hot]
    power_down::table $copy
} -returnCodes error -match glob -result {*no sequencer run at fast_hot*}

# ----------------------------------------------------------------------------
# Wake-up sweep
# ----------------------------------------------------------------------------

test power_study-2.1 {the worst magnitude is found first in the list and last} -body {
    set worst [wakeup_sweep::worst [wakeup_sweep::rows [file join $cases wakeup_sweep]]]
    list [dict get $worst 1 ppm] [dict get $worst 1 advance] [dict get $worst 2 ppm] [dict get $worst 2 advance]
} -result {-7.5 2.0625 6.25 2.9375}

test power_study-2.2 {DEM_OK errors add up over the phases of each k} -body {
    set worst [wakeup_sweep::worst [wakeup_sweep::rows [file join $cases wakeup_sweep]]]
    list [dict get $worst 1 errors] [dict get $worst 2 errors]
} -result {0 1}

test power_study-2.3 {rows are sorted by k and advance} -body {
    lmap row [wakeup_sweep::rows [file join $cases wakeup_sweep]] {list [dict get $row k] [dict get $row advance]}
} -result {{1 2.0625} {1 2.1875} {1 2.3125} {2 2.0625} {2 2.1875} {2 2.9375}}

test power_study-2.4 {a run without its advance fails} -body {
    wakeup_sweep::rows [spoiled wakeup_sweep spec/wakeup/slow_cold_ksel_1.0_wake_advance_2.1875/header.spice \
        "* slow_cold ksel=1.0"]
} -returnCodes error -match glob -result {*no wake_advance setting*}

test power_study-2.5 {a run without a vouched figure fails} -body {
    wakeup_sweep::rows [spoiled wakeup_sweep spec/wakeup/slow_cold_ksel_0.0_wake_advance_2.3125/command.log \
        "dem_ok_errors = 0"]
} -returnCodes error -match glob -result {*no number for vouched_ratio_ppm*}

test power_study-2.6 {an empty sweep folder fails} -body {
    wakeup_sweep::rows [file join $top empty]
} -returnCodes error -match glob -result {*holds no run of wakeup*}

cleanupTests
