# ----------------------------------------------------------------------------
# dac_bench.test: the DAC bench's roles, codes and figures
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dac.tcl]

namespace eval dac_bench_test {}

proc dac_bench_test::elements {path} {
    dict get [ota::subckt [ota::load $path] britia_dac] elements
}

proc dac_bench_test::case {name} {
    file join $::root tests cases $name
}

# the case's pieces, and its printout as the deck's figures
proc dac_bench_test::printed {} {
    set located [ota::locate [elements [case dac_extracted.spice]] [dac::roles]]
    set figures [ota::figures [ota::load [case dac_printed.txt]]]
    list $located $figures
}

proc dac_bench_test::rounded {summary} {
    dict map {name value} $summary { format %.4f $value }
}

# ---- codes --------------------------------------------------------------------

test dac_bench-1 {a code's bits, d5 first: known answers} -body {
    list [dac::code_bits 32] [dac::code_bits 37] [dac::code_bits 63] [dac::code_bits 0]
} -result {{1 0 0 0 0 0} {1 0 0 1 0 1} {1 1 1 1 1 1} {0 0 0 0 0 0}}

test dac_bench-2 {the on switch follows its bit: SN when set, SP when clear} -body {
    list [dac::on_switch 32 5] [dac::on_switch 32 4] [dac::on_switch 1 0] [dac::on_switch 62 0]
} -result {SN5 SP4 SN0 SP0}

test dac_bench-3 {a code out of range or not a number is an error} -body {
    list [catch {dac::code_bits 64} a] $a [catch {dac::code_bits -1} b] $b [catch {dac::code_bits x} c] $c
} -result {1 {a code is 0 to 63, not "64"} 1 {a code is 0 to 63, not "-1"} 1 {a code is 0 to 63, not "x"}}

# ---- roles --------------------------------------------------------------------

test dac_bench-4 {in the schematic each bit has its units and one switch a side} -body {
    set located [ota::locate [dac_bench_test::elements [file join $root spice britia_dac.spice]] [dac::roles]]
    dict map {role names} $located { llength $names }
} -result {U5 32 SP5 1 SN5 1 U4 16 SP4 1 SN4 1 U3 8 SP3 1 SN3 1 U2 4 SP2 1 SN2 1 U1 2 SP1 1 SN1 1 U0 1 SP0 1 SN0 1 SD 1}

test dac_bench-5 {in an extraction pieces are found either way round, dummies left out} -body {
    set located [ota::locate [dac_bench_test::elements [dac_bench_test::case dac_extracted.spice]] [dac::roles]]
    list [dict get $located U5] [dict get $located SP5] [dict get $located SN4] [dict get $located SD]
} -result {{X1 X2} {X8 X9} X12 X21}

test dac_bench-6 {a switch that has lost its gate net fails by role} -body {
    set text [ota::load [file join $root spice britia_dac.spice]]
    set broken [regsub -line {^XSN3\s+ioutn\s+gn3\s} $text "XSN3  ioutn gp3 "]
    ota::locate [dict get [ota::subckt $broken britia_dac] elements] [dac::roles]
} -returnCodes error -result {SN3: no sg13_lv_nmos with drain ioutn, gate gn3 and source s3}

# ---- figures ------------------------------------------------------------------

test dac_bench-7 {figures from the case's printout: known answers} -body {
    lassign [dac_bench_test::printed] located figures
    dac_bench_test::rounded [dac::summary $figures $located]
} -result {iu_ua 1.0000 ibd_ua 12.8700 vin_cm 0.6630 vhi 0.9100 dac_ratio_pct -1.9608 unit_margin_mv 55.0000 switch_margin_mv 80.0000 dac_margin_mv 55.0000 replica_margin_mv -25.0000 yd_mv 20.1000}

test dac_bench-8 {the worst code is the largest magnitude, with its sign, in either order} -body {
    lassign [dac_bench_test::printed] located figures
    set a [dict get [dac::summary $figures $located] yd_mv]
    dict set figures dy_0 0.0201
    dict set figures dy_32 -0.0139
    set b [dict get [dac::summary $figures $located] yd_mv]
    dict set figures dy_63 -0.03
    set c [dict get [dac::summary $figures $located] yd_mv]
    list [format %.1f $a] [format %.1f $b] [format %.1f $c]
} -result {20.1 20.1 -30.0}

test dac_bench-9 {SP3 is not judged at code 63, where it is off, and is at code 0} -body {
    lassign [dac_bench_test::printed] located figures
    dict set figures hr63_10 2.0
    set off [dict get [dac::summary $figures $located] switch_margin_mv]
    dict set figures hr0_10 3.0
    set on [dict get [dac::summary $figures $located] switch_margin_mv]
    list [format %.1f $off] [format %.1f $on]
} -result {80.0 3.0}

test dac_bench-10 {a missing or garbled figure fails} -body {
    lassign [dac_bench_test::printed] located figures
    set missing [dict remove $figures hr32_5]
    set garbled [ota::figures [string map {{hr63_7 = 1.200000e+02} {hr63_7 = nan}} [ota::load [dac_bench_test::case dac_printed.txt]]]]
    list [catch {dac::summary $missing $located} a] $a [catch {dac::summary $garbled $located} b] $b
} -result {1 {the deck printed no hr32_5} 1 {the deck printed no hr63_7}}

test dac_bench-11 {a replica without current fails rather than dividing by zero} -body {
    lassign [dac_bench_test::printed] located figures
    dict set figures id0_21 0
    dac::summary $figures $located
} -returnCodes error -result {the replica carries no current at code 0}

cleanupTests
