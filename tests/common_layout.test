# ----------------------------------------------------------------------------
# common_layout.test: tcltest suite of layout/common.tcl's plain procedures
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout common.tcl]

namespace eval common_test {
    variable trunks {vss a b vdd}
    variable trunk_pitch 2.0
    variable reach {}
}

# ---- orders -------------------------------------------------------------------

test common-layout-1 {abba puts its middle unit on the axis} -body {
    list [cell_layout::abba A B 2 -] [cell_layout::abba A B 4 -]
} -result {{A B - B A} {A B B A - A B B A}}

test common-layout-2 {abba refuses an odd count and one device twice} -body {
    list [catch {cell_layout::abba A B 3}] [catch {cell_layout::abba A A 2}]
} -result {1 1}

# ---- trunks -------------------------------------------------------------------

test common-layout-3 {trunks are centred on the axis at their pitch, in either order of asking} -body {
    list [cell_layout::trunk_x ::common_test vss] [cell_layout::trunk_x ::common_test vdd] \
         [cell_layout::trunk_x ::common_test b] [cell_layout::trunk_x ::common_test a]
} -result {-3.0 3.0 1.0 -1.0}

test common-layout-4 {a net with no trunk has no x} -body {
    cell_layout::trunk_x ::common_test nokit_net
} -returnCodes error -result {no nokit_net trunk}

test common-layout-5 {touch gathers each net's heights in the cell's own namespace} -body {
    cell_layout::touch ::common_test a 1.5
    cell_layout::touch ::common_test a -2.0
    cell_layout::touch ::common_test vss 0.0
    set common_test::reach
} -result {a {1.5 -2.0} vss 0.0}

test common-layout-6 {instance names count up for each device alone} -body {
    list [cell_layout::instance ::common_test XMA] [cell_layout::instance ::common_test XMA] \
         [cell_layout::instance ::common_test XMB]
} -result {XMA_1 XMA_2 XMB_1}

test common-layout-7 {a trunk that reaches nothing is an error, not a short trunk} -body {
    set common_test::reach {a {1.0}}
    cell_layout::draw_trunks ::common_test
} -returnCodes error -result {the vss trunk reaches nothing}

cleanupTests
