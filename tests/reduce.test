# ----------------------------------------------------------------------------
# reduce.test: the extracted OTA netlist's reduction
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout reduce.tcl]

proc readcase {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}

proc lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ---- numbers ----------------------------------------------------------------

test reduce-1 {scale suffixes and exponents} -body {
    lmap text {3.4p 1.04422e-14 20.68u 2meg 0} { format %.6g [reduce::value $text] }
} -result {3.4e-12 1.04422e-14 2.068e-05 2e+06 0}

test reduce-2 {a garbled number is an error} -body {
    reduce::value 3.4q
} -returnCodes error -result {not a number: '3.4q'}

# ---- devices ----------------------------------------------------------------

test reduce-3 {two fingers, drain and source either way round, become m=2} -body {
    set result [reduce::netlist [readcase reduce_fingers.spice]]
    lines [dict get $result text] {^X0 }
} -result {{X0 vss a y vss sg13_lv_nmos ad=1.9p as=3.4p l=0.5u pd=10.38u pre_layout=0 ps=20.68u w=10u m=2}}

test reduce-4 {a finger of another width stays apart, and the dummy goes} -body {
    set result [reduce::netlist [readcase reduce_fingers.spice]]
    list [lines [dict get $result text] {^X[23] }] [dict get $result fingers] \
        [dict get $result devices] [dict get $result dummies]
} -result {{{X2 vss a y vss sg13_lv_nmos ad=1.9p as=3.4p l=0.5u pd=10.38u pre_layout=0 ps=20.68u w=4u m=1}} 5 3 1}

test reduce-5 {the same device given in the other orientation first gives the same line} -body {
    set text [readcase reduce_fingers.spice]
    set swapped [string map {
        "X0 y a vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u"
        "X0 vss a y vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u"} $text]
    expr {[lines [dict get [reduce::netlist $text] text] {^X0 }] eq
          [lines [dict get [reduce::netlist $swapped] text] {^X0 }]}
} -result 1

test reduce-6 {capacitors, resistors and other lines are kept} -body {
    set result [reduce::netlist [readcase reduce_fingers.spice]]
    set text [dict get $result text]
    list [llength [lines $text {^X5 a b cap_cmim}]] [llength [lines $text {^X6 net_1 y vss rppd}]] \
        [llength [lines $text {^Rfloat0 net_1 0 1e15$}]] [llength [lines $text {^\.ends cell$}]]
} -result {1 1 1 1}

# ---- couplings --------------------------------------------------------------

test reduce-7 {couplings under 0.1 fF go to vss at both nodes; larger ones and those to vss stay} -body {
    set result [reduce::netlist [readcase reduce_fingers.spice]]
    set text [dict get $result text]
    list [dict get $result grounded] [lines $text {^Cw}] [lines $text {^Cgnd}]
} -result {2 {{Cw2 a vss 0.02f} {Cw3 b y 2.5f}} {{Cgnd0 a vss 1e-16} {Cgnd1 b vss 5e-17} {Cgnd2 y vss 5e-17}}}

test reduce-8 {with no threshold no coupling moves} -body {
    dict get [reduce::netlist [readcase reduce_fingers.spice] 0] grounded
} -result 0

# ---- bad input --------------------------------------------------------------

test reduce-9 {a parameter without a value is an error} -body {
    reduce::netlist [string map {"w=10u l=0.5u pre_layout=0\nX1" "w=10u l=0.5u pre_layout\nX1"} [readcase reduce_fingers.spice]]
} -returnCodes error -result {not a parameter: 'pre_layout'}

test reduce-10 {a device with no width is an error} -body {
    reduce::netlist ".subckt cell a y\nX0 y a 0 0 sg13_lv_nmos l=0.5u\n.ends cell"
} -returnCodes error -match glob -result {no w on *}

test reduce-11 {no subcircuit, or one cut off, is an error} -body {
    list [catch {reduce::netlist "X0 y a 0 0 sg13_lv_nmos w=1u l=1u"} one] $one \
         [catch {reduce::netlist ".subckt cell a y\nX0 y a 0 0 sg13_lv_nmos w=1u l=1u"} two] $two
} -result {1 {no complete subcircuit in the netlist} 1 {no complete subcircuit in the netlist}}

test reduce-12 {continuation lines are refused, not misread} -body {
    reduce::netlist ".subckt cell a y\nC1 a y\n+ 1f\n.ends cell"
} -returnCodes error -result {continuation lines are not read: '+ 1f'}

test reduce-13 {a missing input file fails the command} -body {
    reduce::main [list [file join $root tests cases nokit_missing.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {couldn't open*}

test reduce-14 {a bad threshold is an error} -body {
    reduce::netlist [readcase reduce_fingers.spice] -1
} -returnCodes error -result {-couple_ff takes a capacitance in fF, not '-1'}

cleanupTests
