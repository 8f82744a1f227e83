# ----------------------------------------------------------------------------
# supply.test
# Power report and core figure parsing of the supply measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure supply.tcl]
set folder [makeDirectory supply_cases]

proc report_text {} {
    global here
    set handle [open [file join $here cases power_report.txt] r]
    set text [read $handle]
    close $handle
    return $text
}

proc core_file {name text} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Power report
# ----------------------------------------------------------------------------

test supply-1.1 {the total is read from the Total line, not a group} -body {
    supply::total_watts [report_text]
} -result 1.37e-06

test supply-1.2 {1.37 uW at 1.2 V reads as 1.14 uA} -body {
    format %.3f [expr {1e6 * [supply::total_watts [report_text]] / $supply::volts}]
} -result 1.142

test supply-1.3 {a report with no total fails} -body {
    supply::total_watts [regsub -line {^Total.*$} [report_text] {}]
} -returnCodes error -match glob -result {*0 total lines*}

test supply-1.4 {a garbled total fails} -body {
    supply::total_watts [string map {1.37e-06 1.37e-0x6} [report_text]]
} -returnCodes error -match glob -result {*not a positive number*}

test supply-1.5 {two reports in one text fail} -body {
    supply::total_watts "[report_text]\n[report_text]"
} -returnCodes error -match glob -result {*2 total lines*}

# ----------------------------------------------------------------------------
# Core figure
# ----------------------------------------------------------------------------

test supply-2.1 {core current and k = 2 are read} -body {
    supply::read_core [core_file good1 "4.85 1"]
} -result {4.85 2}

test supply-2.2 {ksel 0 is k = 1} -body {
    lindex [supply::read_core [core_file good0 "4.83 0"]] 1
} -result 1

test supply-2.3 {a missing file fails} -body {
    supply::read_core [file join $folder none]
} -returnCodes error -match glob -result {no core figure*}

test supply-2.4 {a garbled current fails} -body {
    supply::read_core [core_file bad1 "4.8x5 1"]
} -returnCodes error -match glob -result {*not a positive number*}

test supply-2.5 {a missing ksel fails} -body {
    supply::read_core [core_file bad2 "4.85"]
} -returnCodes error -match glob -result {*not the core current and ksel}

test supply-2.6 {a corner other than tt is refused} -body {
    set ::env(SIGNOFF_CORNER) fast_hot
    supply::run $folder [file join $here ..]
} -cleanup {
    unset ::env(SIGNOFF_CORNER)
} -returnCodes error -match glob -result {*tt corner only*}

cleanupTests
