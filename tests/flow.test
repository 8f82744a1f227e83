# ----------------------------------------------------------------------------
# flow.test
# Known-answer tests of the logic flow's report reading
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow logic_flow.tcl]
set cases [file join $here cases]

proc case {name} {
    global cases
    return [logic_flow::read_report [file join $cases $name]]
}

# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

# Worst setup last in DEMCLK and first in path delay, worst hold negative
# and last in SCLK, worst removal in the middle of its group.
test flow-1.1 {worst slack of each check} -body {
    set worst [logic_flow::worst_slacks [case flow_timing.rpt]]
    list [dict get $worst setup] [dict get $worst hold] \
        [dict get $worst recovery] [dict get $worst removal]
} -result {12.50 -0.05 998.75 0.19}

test flow-1.2 {each figure reads its own corner's check} -body {
    set worst [logic_flow::worst_slacks [case flow_timing.rpt]]
    list [logic_flow::slack $worst setup slow] [logic_flow::slack $worst removal fast]
} -result {12.50 0.19}

test flow-1.3 {a missing report fails} -body {
    case no_such_timing.rpt
} -returnCodes error -match glob -result {missing report *}

test flow-1.4 {an unreadable slack fails} -body {
    logic_flow::worst_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {unreadable slack line: *}

test flow-1.5 {a report with no paths gives no figure} -body {
    set worst [logic_flow::worst_slacks "No paths found.\n"]
    logic_flow::slack $worst setup slow
} -returnCodes error -result {no setup slack in the report of the slow corner}

test flow-1.6 {a negative slack marked as met fails} -body {
    logic_flow::worst_slacks [string map {{0.06 (MET)} {-0.06 (MET)}} [case flow_timing.rpt]]
} -returnCodes error -match glob -result {slack and verdict disagree: *}

test flow-1.7 {a slack before any group fails} -body {
    logic_flow::worst_slacks "S6\[0\] (output)  49.80  0.93  48.87 (MET)\n"
} -returnCodes error -match glob -result {slack outside a path group: *}

test flow-1.8 {a warning in the timing session fails} -body {
    logic_flow::check_log "\[INFO ORD-0030\] Using 1 thread(s).\n\[WARNING STA-0363\] pin 'select_meta*/D' not found.\n"
} -returnCodes error -result {timing session: [WARNING STA-0363] pin 'select_meta*/D' not found.}

test flow-1.9 {a clean timing session passes} -body {
    logic_flow::check_log "OpenROAD 26Q2\n\[INFO ORD-0030\] Using 1 thread(s).\n"
} -result {}

test flow-1.10 {electrical violations are counted, met limits are not} -body {
    logic_flow::electrical_count [case flow_electrical.rpt]
} -result 2

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

test flow-2.1 {router violations and antenna nets add up} -body {
    logic_flow::route_violations [logic_flow::read_metrics [file join $cases flow_route.json]] \
        [file join $cases flow_route_drc.rpt]
} -result 3

test flow-2.2 {a report that disagrees with the metrics fails} -body {
    set empty [makeFile {} empty_drc.rpt]
    logic_flow::route_violations [logic_flow::read_metrics [file join $cases flow_route.json]] $empty
} -returnCodes error -result {routing report lists 0 violations, its metrics 2}

test flow-2.3 {a missing routing report fails} -body {
    logic_flow::route_violations [logic_flow::read_metrics [file join $cases flow_route.json]] \
        [file join $cases no_such_drc.rpt]
} -returnCodes error -match glob -result {missing routing report *}

test flow-2.4 {a missing metric fails} -body {
    logic_flow::route_violations {detailedroute__route__drc_errors 0} \
        [makeFile {} empty_drc.rpt]
} -returnCodes error -result {metric detailedroute__antenna__violating__nets missing}

test flow-2.5 {a metric that is no number fails} -body {
    logic_flow::metric {detailedroute__route__drc_errors ERR} detailedroute__route__drc_errors
} -returnCodes error -result {metric detailedroute__route__drc_errors is not a number: ERR}

test flow-2.6 {a garbled metrics file fails} -body {
    logic_flow::read_metrics [file join $cases flow_timing.rpt]
} -returnCodes error -match glob -result {unreadable metrics file *}

test flow-2.7 {a truncated metrics file fails} -body {
    logic_flow::read_metrics [file join $cases flow_route_truncated.json]
} -returnCodes error -match glob -result {unreadable metrics file *}

test flow-2.8 {a missing metrics file fails} -body {
    logic_flow::read_metrics [file join $cases no_such.json]
} -returnCodes error -match glob -result {missing metrics file *}

cleanupTests
