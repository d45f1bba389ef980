# ----------------------------------------------------------------------------
# bias.test: the bias bench's roles and its ratio error
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bias.tcl]

proc schematic {} {
    dict get [ota::subckt [ota::load [file join $::root spice britia_bias.spice]] britia_bias] elements
}

# ---- roles ------------------------------------------------------------------

test bias-1 {every role is one device of the schematic} -body {
    dict values [ota::locate [schematic] $bias::roles]
} -result {XMN1 XMN1C XMN2 XMN2C XMP1 XMP1C XMO1 XMO1C XMO2 XMO2C XMO3 XMO3C XMO4 XMO4C XMO5 XMO5C}

test bias-2 {every output and mirror role is a role} -body {
    set known [dict keys [ota::locate [schematic] $bias::roles]]
    set missing {}
    foreach {pin role count} $bias::outputs { if {$role ni $known} { lappend missing $role } }
    foreach role $bias::mirror { if {$role ni $known} { lappend missing $role } }
    set missing
} -result {}

test bias-3 {an output cascode drawn on the wrong pin fails by role} -body {
    set text [ota::load [file join $root spice britia_bias.spice]]
    set broken [regsub -line {^XMO4C\s+ibc\s} $text "XMO4C  ibd  "]
    ota::locate [dict get [ota::subckt $broken britia_bias] elements] $bias::roles
} -returnCodes error -result "MO4C: no sg13_lv_pmos with drain ibc, gate pa and source xo4"

# ---- ratio error ------------------------------------------------------------

test bias-4 {ratio error: a known answer, the units of each pin applied} -body {
    lassign [bias::ratio_error {ib1 24.6e-6 ib2 20.0e-6} {ib1 2.4 ib2 2} 10e-6] pin value
    list $pin [format %.3f $value]
} -result {ib1 2.500}

test bias-5 {ratio error: the worst pin in either order, low or high} -body {
    set units {ib1 2.4 ibd 1}
    list [lindex [bias::ratio_error {ib1 24.0e-6 ibd 9.5e-6} $units 10e-6] 0] \
         [lindex [bias::ratio_error {ibd 9.5e-6 ib1 24.0e-6} $units 10e-6] 0] \
         [lindex [bias::ratio_error {ibd 10.0e-6 ib1 23.0e-6} $units 10e-6] 0]
} -result {ibd ibd ib1}

test bias-6 {a halved copy reads as 50 %, not as a factor of 2} -body {
    format %.1f [lindex [bias::ratio_error {ib1 12.0e-6} {ib1 2.4} 10e-6] 1]
} -result 50.0

test bias-7 {no currents, a pin with no ratio, or a garbled current fails} -body {
    list [catch {bias::ratio_error {} {ib1 2.4} 10e-6} a] $a \
         [catch {bias::ratio_error {ibx 1e-5} {ib1 2.4} 10e-6} b] $b \
         [catch {bias::ratio_error {ib1 nan} {ib1 2.4} 10e-6} c] $c
} -result {1 {no currents} 1 {no ratio for ibx} 1 {ib1 is not a number: nan}}

test bias-8 {the bench run outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch bias::main message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_HEADER is not set: run this bench through signoff}}

cleanupTests
