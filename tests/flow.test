# ----------------------------------------------------------------------------
# flow.test: tcltest suite of scripts/flow.tcl's report readers
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

proc readcase {name} {
    return [flow::readfile [file join $::root tests cases $name]]
}

# detailed-route DRC

test flow-1 {a clean route: the last count of the log and an empty report} -body {
    flow::route_violations [readcase flow_route_clean.log] [readcase flow_drc_clean.rpt]
} -result 0

test flow-2 {a route stopped after its first pass: 28 in the log and in the report} -body {
    flow::route_violations [readcase flow_route_iter0.log] [readcase flow_drc_iter0.rpt]
} -result 28

test flow-3 {a log and a report that disagree fail} -body {
    flow::route_violations [readcase flow_route_clean.log] [readcase flow_drc_iter0.rpt]
} -returnCodes error -result "flow.tcl: the route log counts 0 violations, its DRC report lists 28"

test flow-4 {a route log with no count fails} -body {
    flow::route_violations "\[INFO DRT-0194\] Start detail routing.\n" ""
} -returnCodes error -result "flow.tcl: no detailed-route violation count in the report"

test flow-5 {a garbled count fails} -body {
    flow::route_violations "\[INFO DRT-0199\]   Number of violations = many.\n" ""
} -returnCodes error -result "flow.tcl: detailed-route violation count is not a count: 'many'"

test flow-6 {a DRC report with text but no marker fails} -body {
    flow::route_violations [readcase flow_route_clean.log] "garbage\n"
} -returnCodes error -result "flow.tcl: the DRC report lists no violation but is not empty"

test flow-7 {a missing report fails} -body {
    readcase no_such_report.rpt
} -returnCodes error -result "flow.tcl: missing report no_such_report.rpt"

# antenna

test flow-8 {antenna violations: none in the clean route} -body {
    flow::antenna_violations [readcase flow_route_clean.log]
} -result 0

test flow-9 {antenna violations: the larger of nets and pins, in both orders} -body {
    list [flow::antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n"] \
         [flow::antenna_violations "\[INFO ANT-0002\] Found 5 net violations.\n\[INFO ANT-0001\] Found 3 pin violations.\n"]
} -result {5 5}

test flow-10 {the last antenna check counts, not an earlier one} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 4 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
} -result 0

test flow-11 {a log with no antenna check fails} -body {
    flow::antenna_violations [readcase flow_route_iter0.log]
} -returnCodes error -result "flow.tcl: no antenna net violation count in the report"

# slack

test flow-12 {setup and hold slack of the slow corner's report} -body {
    set text [readcase flow_timing_slow.log]
    list [flow::worst_slack $text max] [flow::worst_slack $text min] [flow::corner_slack $text]
} -result {9.015 0.306 0.306}

test flow-13 {the worse of setup and hold, in both orders and below zero} -body {
    list [flow::corner_slack "worst slack max -0.250\nworst slack min 0.400\n"] \
         [flow::corner_slack "worst slack max 0.400\nworst slack min -0.250\n"]
} -result {-0.25 -0.25}

test flow-14 {a report with no hold slack fails} -body {
    flow::corner_slack "worst slack max 9.015\n"
} -returnCodes error -result "flow.tcl: no worst min slack in the timing report"

test flow-15 {an infinite slack (nothing timed) fails} -body {
    flow::corner_slack "worst slack max INF\nworst slack min 0.306\n"
} -returnCodes error -result "flow.tcl: worst max slack is not a number: 'INF'"

test flow-16 {a slack reported twice fails} -body {
    flow::corner_slack "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.3\n"
} -returnCodes error -result "flow.tcl: worst max slack reported more than once"

# size

test flow-17 {cell count and area of the slow corner's report} -body {
    set text [readcase flow_timing_slow.log]
    list [flow::cell_count $text] [flow::area $text]
} -result {79 1317}

test flow-18 {a report with no area fails} -body {
    flow::area "cells = 79\n"
} -returnCodes error -result "flow.tcl: no design area in the timing report"

# the timing session

test flow-19 {the timing session loads one corner and derates by 5 % both ways} -body {
    set script [flow::timing_script /results sg13g2_stdcell_fast_1p32V_m40C.lib]
    list [llength [regexp -all -inline -line {^read_liberty .*} $script]] \
         [string match "*sg13g2_stdcell_fast_1p32V_m40C.lib*" $script] \
         [regexp -line {^set_timing_derate -early 0.95$} $script] \
         [regexp -line {^set_timing_derate -late 1.05$} $script]
} -result {1 1 1 1}

cleanupTests
