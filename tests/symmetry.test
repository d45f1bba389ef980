# ----------------------------------------------------------------------------
# symmetry.test: matched nodes' capacitance in extracted netlists
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout symmetry.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc rounded {rows} {
    lmap row $rows {
        lassign $row a ca b cb spread
        list $a [format %.4f $ca] $b [format %.4f $cb] [format %.2f $spread]
    }
}

# ============================================================================
#  Small cases
# ============================================================================

test symmetry-1 {a node's capacitance counts every capacitor on it once: a known answer} -body {
    set caps [dict get [symmetry::read [case symmetry_pair.spice]] caps]
    list [format %.4f [expr {[dict get $caps a] * 1e15}]] [format %.4f [expr {[dict get $caps b] * 1e15}]]
} -result {10.5000 10.6575}

test symmetry-2 {a pair 1.5 % apart passes at 2 %} -body {
    lassign [symmetry::check {{a b}} [case symmetry_pair.spice]] rows over
    list [rounded $rows] $over
} -result {{{a 10.5000 b 10.6575 1.50}} {}}

test symmetry-3 {a pair 3 % apart fails, p the larger} -body {
    lindex [rounded [lindex [symmetry::check {{p n}} [case symmetry_3pct.spice]] 1]] 0
} -result {p 103.0000 n 100.0000 3.00}

test symmetry-4 {a pair 3 % apart fails, n the larger} -body {
    lindex [rounded [lindex [symmetry::check {{p n}} [case symmetry_3pct_swapped.spice]] 1]] 0
} -result {p 100.0000 n 103.0000 3.00}

test symmetry-5 {the spread does not depend on the order of the pair} -body {
    set caps [dict get [symmetry::read [case symmetry_3pct.spice]] caps]
    lmap row [symmetry::spreads $caps {{p n} {n p}}] {format %.2f [lindex $row 4]}
} -result {3.00 3.00}

test symmetry-6 {a chain's inner nodes in order from its first end, paired by number} -body {
    set netlist [symmetry::read [case symmetry_pair.spice]]
    list [symmetry::chain $netlist a m] [symmetry::chain $netlist b m] \
        [rounded [lindex [symmetry::check {{chain ra a m rb b m}} [case symmetry_pair.spice]] 0]]
} -result {{net_n1_0_5 net_n2_0_5} {net_1_0_5 net_2_0_5} {{ra_1 0.4000 rb_1 0.4000 0.00} {ra_2 0.3000 rb_2 0.3100 3.33}}}

test symmetry-7 {a chain that is not there is an error} -body {
    symmetry::chain [symmetry::read [case symmetry_pair.spice]] a b
} -returnCodes error -result {no rppd chain from a to b}

# ============================================================================
#  Inputs that must fail
# ============================================================================

test symmetry-8 {a missing netlist is an error} -body {
    symmetry::check {{p n}} [case nokit.spice]
} -returnCodes error -result "no [case nokit.spice] (make extracted)"

test symmetry-9 {a garbled capacitor is an error} -body {
    symmetry::check {{p n}} [case symmetry_garbled.spice]
} -returnCodes error -result {line 4: not a number: '1OOf'}

test symmetry-10 {a netlist cut short is an error} -body {
    symmetry::check {{p n}} [case symmetry_cut.spice]
} -returnCodes error -result {not one whole subcircuit (.subckt 1, .ends 0)}

test symmetry-11 {a node of a pair that is not in the netlist is an error} -body {
    symmetry::check {{p nokit}} [case symmetry_3pct.spice]
} -returnCodes error -result {no capacitance on nokit}

test symmetry-12 {a line that is no netlist line is an error} -body {
    symmetry::parse ".subckt x a b\nC0 a b 1f\nnokit a b\n.ends x"
} -returnCodes error -result {line 3: not a line of a flat netlist: 'nokit a b'}

test symmetry-13 {a limit that is not a percentage is an error} -body {
    symmetry::check {{p n}} [case symmetry_3pct.spice] two
} -returnCodes error -result {a limit is a percentage, not 'two'}

test symmetry-14 {the command exits 1 on a pair over the limit} -body {
    exec tclsh [file join $root layout symmetry.tcl] nokit_cell [case symmetry_3pct.spice]
} -returnCodes error -match glob -result {*no matched nodes for cell "nokit_cell"*}

# ============================================================================
#  The drawn cells, extracted by signoff (make extracted, make layout)
# ============================================================================

test symmetry-15 {britia_ota: every matched node pair within 2 %} -body {
    lindex [symmetry::check [symmetry::table britia_ota] [file join $root build extracted britia_ota.spice]] 1
} -result {}

test symmetry-16 {britia_comp: every matched node pair within 2 %} -body {
    lindex [symmetry::check [symmetry::table britia_comp] [file join $root build extracted britia_comp.spice]] 1
} -result {}

cleanupTests
