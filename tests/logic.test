# ----------------------------------------------------------------------------
# logic.test: tcltest suite of benches/logic.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

proc readcase {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}

# expected codes and steps

test logic-1 {a code step is 2 rf iu} -body {
    format %.4g [logic::step 2e3 0.77e-6]
} -result 0.00308

test logic-2 {no offset ends mid-scale, below the reset code} -body {
    logic::expected_code 0 0 2e3 0.77e-6
} -result 31

test logic-3 {a positive offset raises the code, a negative one lowers it} -body {
    list [logic::expected_code 30.8e-3 0 2e3 0.77e-6] [logic::expected_code -30.8e-3 0 2e3 0.77e-6]
} -result {41 21}

test logic-4 {offsets beyond the reach end on the end codes} -body {
    list [logic::expected_code 150e-3 0 2e3 0.77e-6] [logic::expected_code -150e-3 0 2e3 0.77e-6] \
         [logic::expected_code 101.64e-3 0 2e3 0.77e-6] [logic::expected_code -101.64e-3 0 2e3 0.77e-6]
} -result {63 0 63 0}

test logic-5 {a comparator threshold above zero lowers the code, below zero raises it} -body {
    list [logic::expected_code 0 3.08e-3 2e3 0.77e-6] [logic::expected_code 0 -3.08e-3 2e3 0.77e-6]
} -result {30 32}

test logic-6 {an offset of one rf iu lies on a step and takes the lower code} -body {
    logic::expected_code 1.54e-3 0 2e3 0.77e-6
} -result 31

test logic-7 {a larger unit current gives a smaller code change} -body {
    logic::expected_code 30.8e-3 0 2e3 1.54e-6
} -result 36

# done's timing

test logic-8 {done is due 13 cycles after the first rising edge after release} -body {
    format %.4f [expr {[logic::expected_done 0.4e-6] * 1e6}]
} -result 1.7505

test logic-9 {a release just before an edge counts that edge, just after it the next} -body {
    list [format %.4f [expr {[logic::expected_done 0.4504e-6] * 1e6}]] \
         [format %.4f [expr {[logic::expected_done 0.4506e-6] * 1e6}]]
} -result {1.7505 1.8505}

# bit levels

test logic-10 {levels are read MSB first} -body {
    list [logic::code_from_levels {1.2 0 1.2 0 0 1.2} 1.2] [logic::code_from_levels {0 0 0 0 0 1.2} 1.2]
} -result {41 1}

test logic-11 {a level between the rails fails} -body {
    logic::code_from_levels {1.2 0 0.6 0 0 0} 1.2
} -returnCodes error -result "logic.tcl: bit level 0.6 V is neither low nor high"

test logic-12 {five levels fail} -body {
    logic::code_from_levels {1.2 0 0 0 0} 1.2
} -returnCodes error -result "logic.tcl: six bit levels needed, got 5"

test logic-13 {a garbled level fails} -body {
    logic::code_from_levels {1.2 0 0 x 0 0} 1.2
} -returnCodes error -result "logic.tcl: bit level is not a number: 'x'"

# a run's log

test logic-14 {figures are read from ngspice's log, also with a trailing at=} -body {
    set values [logic::figures [readcase logic_reset_done.log]]
    list [dict get $values t1_done] [dict get $values m2_done] [dict get $values e2_b4]
} -result {1.753200e-06 1.200000e+00 1.200000e+00}

test logic-15 {the recorded run of two trims passes with its own offsets} -body {
    logic::judge [logic::figures [readcase logic_reset_done.log]] -24.64e-3 0 {{0 0.4 2.2 0} {2.2 2.6 4.4 40}}
} -result {49 {}}

test logic-16 {the same run judged against another offset fails on both codes} -body {
    lindex [logic::judge [logic::figures [readcase logic_reset_done.log]] 24.64e-3 0 {{0 0.4 2.2 0} {2.2 2.6 4.4 40}}] 1
} -result {{trim 1: code 23, expected 39} {trim 2: code 49, expected 63}}

test logic-17 {the same run judged against a later release fails on done's time} -body {
    lindex [logic::judge [logic::figures [readcase logic_reset_done.log]] -24.64e-3 0 {{0 0.5 2.2 0} {2.2 2.6 4.4 40}}] 1
} -result {{trim 1: done at 1.7532 us, due at 1.8505 us}}

test logic-18 {a run with a figure missing fails} -body {
    set values [logic::figures [readcase logic_reset_done.log]]
    dict unset values t2_done
    logic::judge $values -24.64e-3 0 {{0 0.4 2.2 0} {2.2 2.6 4.4 40}}
} -returnCodes error -result "no figure t2_done"

test logic-19 {a library that failed to load is a simulation error} -body {
    logic::errors "Note: d_cosim failed to load simulation binary\nr1_b5 = 1.2\n"
} -result {{Note: d_cosim failed to load simulation binary}}

test logic-20 {the recorded run has no simulation error} -body {
    logic::errors [readcase logic_reset_done.log]
} -result {}

# the bench

test logic-21 {every case of the bench passes on the logic as it stands} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory logic_run]
} -body {
    logic::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory logic_run
} -match glob -output "code_below_far = 0\n*code_reset_done = 49\ncode_mode_20 = 11\ncode_mode_40 = 54\ncases = 17\nrun_s = *\nfailures = 0\n" -result 0

test logic-22 {a case whose build is missing cannot run, and every such case is a failure} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory logic_nobuild]
    set kept $logic::root
    set logic::root [makeDirectory logic_noroot]
} -body {
    list [catch {logic::simulate $::env(SIGNOFF_DIR) zero 0 0 10 {{0 0.4 2.2 0}}} message] $message [logic::main]
} -cleanup {
    set logic::root $kept
    unset ::env(SIGNOFF_DIR)
    removeDirectory logic_nobuild
    removeDirectory logic_noroot
} -match glob -output "logic: below_far: build/britia_sar_cosim.so is missing (make)\n*failures = 17\n" \
  -result {1 {build/britia_sar_cosim.so is missing (make)} 17}

# the mode pins

test logic-23 {the deck sets the mode pins from the case's mode, and an unknown mode fails} -body {
    set pins {}
    foreach mode {10 20 40} {
        lappend pins [regexp -all -inline -line {^Vbw[01] .*$} [logic::deck zero 0 0 $mode {{0 0.4 2.2 0}}]]
    }
    list {*}$pins [catch {logic::deck zero 0 0 30 {{0 0.4 2.2 0}}} a] $a
} -result {{{Vbw1 bw1 0 0.0} {Vbw0 bw0 0 0.0}} {{Vbw1 bw1 0 0.0} {Vbw0 bw0 0 1.2}} {{Vbw1 bw1 0 1.2} {Vbw0 bw0 0 0.0}} 1 {logic.tcl: no mode 30}}

cleanupTests
