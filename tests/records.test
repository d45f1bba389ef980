# ----------------------------------------------------------------------------
# records.test: the model records' readers and intercepts
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
set cases [file join $root tests cases]

# A sweep with a known intercept: fund = 20 log x + g, im3 = 3 (20 log x) + g - 2 (20 log X).
proc sweep {intercept gain inputs} {
    lmap x $inputs {
        set level [expr {20*log10($x)}]
        list $x [expr {$level + $gain}] [expr {3*$level + $gain - 2*20*log10($intercept)}]
    }
}

# ---- parameters -------------------------------------------------------------

test records-1 {the corners come from the sign-off configuration} -body {
    records::corners
} -result {typ slow_cold slow_hot fast_cold}

test records-2 {every parameter is read from a model bench's log} -body {
    lassign [records::read_parameters [ota::load [file join $cases model_command.log]] typ] params error
    list $error [dict get $params a0_10] [dict get $params cf_40] [dict get $params a3] [dict get $params vdd] [dict size $params]
} -result {{} 229.33 2.00423e-12 0.127559 1.2 33}

test records-3 {a log that lacks a parameter, or a failed bench, gives an error entry} -body {
    set text [ota::load [file join $cases model_command.log]]
    set cut [regsub -line {^fz_40 = .*$} $text ""]
    set garbled [regsub -line {^iu = .*$} $text "iu = nan"]
    list [lindex [records::read_parameters $cut typ] 1] \
         [lindex [records::read_parameters $garbled typ] 1] \
         [lindex [records::read_parameters "model: ngspice failed on open.sp" slow_hot] 1]
} -result {{the model bench printed no fz_40 at typ} {the model bench printed no iu at typ} {the model bench failed at slow_hot: ngspice failed on open.sp}}

test records-4 {the model card carries every parameter but the supply} -body {
    records::model_card {a0 200 a3 0.1 vdd 1.2}
} -result {.model britia_model britia_ana a0=200 a3=0.1}

# ---- intercepts -------------------------------------------------------------

test records-5 {a clean cubic sweep gives its intercept, in any order} -body {
    set steps [sweep 7000.0 -30.0 {2.5 5 10 20 40}]
    set forward [records::intercept $steps]
    set backward [records::intercept [lreverse $steps]]
    list [format %.3f [dict get $forward input]] [format %.3f [dict get $backward input]] \
         [dict get $forward from] [format %.3f [dict get $forward im3_slope]]
} -result {7000.000 7000.000 2.5 3.000}

test records-6 {the intercept scales with the input: twice the inputs, twice the intercept} -body {
    set steps [sweep 14000.0 -30.0 {5 10 20 40 80}]
    format %.1f [dict get [records::intercept $steps] input]
} -result 14000.0

test records-7 {a floor at the lowest step is passed over for the first step on slope 3} -body {
    set steps [sweep 7000.0 -30.0 {2.5 5 10 20 40}]
    lset steps 0 2 -140.0
    set result [records::intercept $steps]
    list [dict get $result from] [format %.1f [dict get $result input]]
} -result {5 7000.0}

test records-8 {a sweep with no slope of 3, or slopes of 3 and 1 exchanged, fails} -body {
    set flat [lmap step [sweep 7000.0 -30.0 {2.5 5 10}] { lreplace $step 2 2 -150.0 }]
    set exchanged [lmap step [sweep 7000.0 -30.0 {2.5 5 10}] {
        list [lindex $step 0] [lindex $step 2] [lindex $step 1]
    }]
    list [catch {records::intercept $flat} a] $a [catch {records::intercept $exchanged} b] $b
} -result {1 {no two steps have slopes of 1 and 3 within 0.2} 1 {no two steps have slopes of 1 and 3 within 0.2}}

test records-9 {one step, a garbled step or a repeated input fails} -body {
    list [catch {records::intercept {{1 -30 -100}}} a] $a \
         [catch {records::intercept {{1 -30 -100} {2 nan -90}}} b] $b \
         [catch {records::intercept {{2 -30 -100} {2 -24 -82}}} c] $c
} -result {1 {an intercept needs two steps or more} 1 {not a number in a step: nan} 1 {two steps at one input: 2}}

test records-10 {the weaker fundamental and the stronger product, in either order} -body {
    list [records::worst_pair 0.2 0.1 1e-6 2e-6] [records::worst_pair 0.1 0.2 2e-6 1e-6] \
         [catch {records::worst_pair 0.1 0.2 0 1e-6}]
} -result {{0.1 2e-6} {0.1 2e-6} 1}

test records-11 {the dBm-equivalent of a peak current a side: i^2 x 1 kOhm} -body {
    list [format %.2f [records::dbm 1e-3]] [format %.2f [records::dbm 2e-3]] [format %.2f [records::dbm 100e-6]] \
         [catch {records::dbm -1e-3}]
} -result {0.00 6.02 -20.00 1}

cleanupTests
