# ----------------------------------------------------------------------------
# trimsweep.test: tcltest suite of scripts/trimsweep.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trimsweep.tcl]

proc readcase {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}

test trimsweep-1 {an offset of an odd number of rf iu lies on a boundary, of either sign} -body {
    list [format %.6f [trimsweep::boundary_distance 38.5e-3 2e3 0.77e-6]] \
         [format %.6f [trimsweep::boundary_distance -38.5e-3 2e3 0.77e-6]]
} -result {0.000000 0.000000}

test trimsweep-2 {an even number of rf iu lies mid-step} -body {
    list [trimsweep::boundary_distance 0 2e3 0.77e-6] [trimsweep::boundary_distance 30.8e-3 2e3 0.77e-6]
} -result {0.5 0.5}

test trimsweep-3 {the distance is in steps of 2 rf iu} -body {
    format %.4f [trimsweep::boundary_distance 38.4e-3 2e3 0.77e-6]
} -result 0.0325

test trimsweep-4 {the recorded trim of 33.88 mV passes at its own offset} -body {
    set row [trimsweep::row [logic::figures [readcase logic_positive.log]] 33.88e-3]
    list [lindex $row 0] [lindex $row 1] [format %.3f [lindex $row 2]] [format %.4f [lindex $row 3]] [lindex $row 4]
} -result {42 42 1.521 1.3532 pass}

test trimsweep-5 {the same code one step off at a boundary is a tie} -body {
    lindex [trimsweep::row [logic::figures [readcase logic_positive.log]] 32.34e-3] 4
} -result tie

test trimsweep-6 {the same code one step off away from a boundary fails} -body {
    lindex [trimsweep::row [logic::figures [readcase logic_positive.log]] 30.8e-3] 4
} -result {trim 1: code 42, expected 41}

test trimsweep-7 {two steps off at a boundary fails} -body {
    lindex [trimsweep::row [logic::figures [readcase logic_positive.log]] 29.26e-3] 4
} -result {trim 1: code 42, expected 40}

cleanupTests
