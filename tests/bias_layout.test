# ----------------------------------------------------------------------------
# bias_layout.test: the bias cell's matched rows, divider and built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_bias.tcl]

# ============================================================================
#  Helpers
# ============================================================================

namespace eval bias_layout_test {}

# Mirror and output devices of the matched rows.
set bias_layout_test::pmos {XMP1 XMO1 XMO2 XMO3 XMO4 XMO5}
set bias_layout_test::nmos {XMN1 XMN2 XMN1C XMN2C}

# Text labels of the top cell CELL of a GDS, and its top cells, read with
# KLayout's module.
proc bias_layout_test::gds_labels {gds cell} {
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set" }
    if {![file exists $gds]} { error "no $gds (make layout)" }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print("top", " ".join(sorted(c.name for c in layout.top_cells())))
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit("no cell " + sys.argv[2])
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text():
            print("label", shape.text.string)
}
    set top {}
    set labels {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $script $gds $cell 2>@1] \n] {
        switch -- [lindex $line 0] {
            top   { set top [lrange $line 1 end] }
            label { lappend labels [lindex $line 1] }
        }
    }
    return [list $top [lsort -unique $labels]]
}

# Instance names of a subcircuit in a SPICE file.
proc bias_layout_test::instances {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    set inside 0
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} { set inside 1; continue }
        if {$first eq ".ends"} { set inside 0 }
        if {$inside && [string match x* $first]} { lappend names [lindex $words 0] }
    }
    if {![llength $names]} { error "no instances of $name in $path" }
    return $names
}

# ============================================================================
#  Matching
# ============================================================================

test bias_layout-1 {every mirror device, output and cascode has its centroid on the axis within 1 nm} -body {
    set off {}
    foreach name [concat $bias_layout_test::pmos $bias_layout_test::nmos \
            [lmap d $bias_layout_test::pmos { string cat $d C }]] {
        set x [bias_layout::centroid $name]
        if {abs($x) > 1e-3} { lappend off "$name at $x" }
    }
    set off
} -result {}

test bias_layout-2 {every output has a unit beside one of MP1's, and every cascode beside one of MP1C's} -body {
    set apart {}
    foreach name {XMO1 XMO2 XMO3 XMO4 XMO5} {
        if {"XMP1" ni [bias_layout::neighbours $name]} { lappend apart $name }
        if {"XMP1C" ni [bias_layout::neighbours ${name}C]} { lappend apart ${name}C }
    }
    list $apart [bias_layout::neighbours XMP1]
} -result {{} {XMO1 XMO2 XMO3 XMO4 XMO5}}

test bias_layout-3 {the cascode row repeats the mirror row's order} -body {
    set mirror [bias_layout::expand [dict get [bias_layout::row pmirror] order]]
    set cascode [bias_layout::expand [dict get [bias_layout::row pcascode] order]]
    expr {$cascode eq [lmap u $mirror { expr {$u eq "-" ? "-" : "${u}C"} }]}
} -result 1

test bias_layout-4 {MN1 and MN2 alternate in ABBA order between two dummies} -body {
    bias_layout::expand [dict get [bias_layout::row nmirror] order]
} -result {- XMN1 XMN2 XMN2 XMN1 XMN1 XMN2 XMN2 XMN1 -}

test bias_layout-5 {the divider: two top and three bottom segments, both centred on the middle strip} -body {
    bias_layout::divider
} -result {XRT 2 2.0 XRB 3 2.0}

test bias_layout-6 {centroid: a known answer in um, sign and finger weight} -setup {
    set saved $bias_layout::rows
    set bias_layout::rows {only nmos vss {XMN1 XMN2 XMN2 XMN2 XMN2 XMN1 XMN1 XMN1}}
} -body {
    # units 8.38 um wide, 0.75 apart, one finger each: pitch 9.13 um
    list [format %.3f [bias_layout::centroid XMN1]] [format %.3f [bias_layout::centroid XMN2]]
} -cleanup {
    set bias_layout::rows $saved
} -result {9.130 -9.130}

test bias_layout-7 {an exchange made in the mirror group's half keeps both devices on the axis} -setup {
    set saved $bias_layout::rows
    set order [dict get [bias_layout::row pmirror] order]
    set half [lrange [lindex $order 1] 1 end]
    set half [lreplace $half 8 8 XMO4]
    set half [lreplace $half 16 16 XMO1]
    set bias_layout::rows [list pmirror pmos vdd [list - [list mirror {*}$half] -]]
} -body {
    list [expr {abs([bias_layout::centroid XMO1]) < 1e-3}] [expr {abs([bias_layout::centroid XMO4]) < 1e-3}]
} -cleanup {
    set bias_layout::rows $saved
} -result {1 1}

test bias_layout-8 {an exchange in one half only moves both centroids, in opposite directions} -setup {
    set saved $bias_layout::rows
    set units [bias_layout::expand [dict get [bias_layout::row pmirror] order]]
    set i [lsearch -exact $units XMO4]
    set j [lsearch -exact $units XMO1]
    lset units $i XMO1
    lset units $j XMO4
    set bias_layout::rows [list pmirror pmos vdd $units]
} -body {
    set a [bias_layout::centroid XMO1]
    set b [bias_layout::centroid XMO4]
    list [expr {abs($a) > 1.0}] [expr {abs($b) > 1.0}] [expr {$a * $b < 0}]
} -cleanup {
    set bias_layout::rows $saved
} -result {1 1 1}

# ============================================================================
#  Rows
# ============================================================================

test bias_layout-9 {a unit right of the axis is mirrored: MP1's single finger reads drain, source on the left and source, drain on the right} -body {
    set units [bias_layout::row_units pmos vdd {XMP1 XMP1 XMP1 XMP1 XMP1 XMP1 XMP1 XMP1}]
    list [dict get [lindex $units 0] nets] [dict get [lindex $units end] nets] \
        [expr {abs([dict get [lindex $units 0] x] + [dict get [lindex $units end] x]) < 1e-9}]
} -result {{xp1 vdd} {vdd xp1} 1}

test bias_layout-10 {a device named n times is drawn as n units of nf / n fingers, a dummy on the ring net} -body {
    set units [bias_layout::row_units pmos vdd {- XMO1 XMO1 XMO1 XMO1}]
    list [lmap u $units { dict get $u nf }] [dict get [lindex $units 0] nets] [dict get [lindex $units 0] gate] \
        [dict get [lindex $units 1] nets] [format %.2f [dict get [lindex $units 1] w]]
} -result {{1 4 4 4 4} {vdd vdd} vdd {xo1 vdd xo1 vdd xo1} 9.60}

test bias_layout-11 {every device of the schematic is in the layout's tables} -body {
    set placed {}
    foreach {name kind ring order} $bias_layout::rows {
        lappend placed {*}[bias_layout::expand $order]
    }
    foreach {name side units top bottom} $bias_layout::cmim {
        lappend placed $name
    }
    set missing {}
    foreach name [bias_layout_test::instances [file join $root spice britia_bias.spice] britia_bias] {
        if {$name ni $placed} { lappend missing $name }
    }
    set missing
} -result {}

test bias_layout-12 {every net of the rows has a trunk} -body {
    set nets {}
    foreach row [bias_layout::plan] {
        foreach net [concat [dict get $row below] [dict get $row above]] {
            if {[catch {bias_layout::trunk_x $net}]} { lappend nets $net }
        }
    }
    lsort -unique $nets
} -result {}

test bias_layout-13 {vcm and vss pass under XCV, within a unit's half side of the axis} -body {
    list [bias_layout::trunk_x vss] [expr {abs([bias_layout::trunk_x vcm]) < 25.8 / 2 - 1}]
} -result {0.0 1}

# ============================================================================
#  Bad arguments
# ============================================================================

test bias_layout-14 {an unknown device is an error} -body {
    bias_layout::device nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test bias_layout-15 {a row of an unknown kind is an error} -body {
    bias_layout::row_units nokit vss {XMN1}
} -returnCodes error -result {a row is nmos, pmos or rppd, not "nokit"}

test bias_layout-16 {a transistor in a row of the other kind is an error} -body {
    bias_layout::row_units pmos vdd {XMN1}
} -returnCodes error -result {XMN1 is nmos, in a pmos row}

test bias_layout-17 {fingers that do not split into the units named are an error} -body {
    bias_layout::row_units pmos vdd {XMP1 XMP1 XMP1}
} -returnCodes error -result {XMP1: 8 fingers do not split into 3 units}

test bias_layout-18 {an unknown placement group is an error} -body {
    bias_layout::expand {{nokit XMN1 XMN2}}
} -returnCodes error -result {unknown placement "nokit XMN1 XMN2"}

test bias_layout-19 {a net with no trunk has no x} -body {
    bias_layout::trunk_x nokit_net
} -returnCodes error -result {no nokit_net trunk}

test bias_layout-20 {a row of dummies alone is an error} -body {
    bias_layout::row_units nmos vss {- -}
} -returnCodes error -result {a row of dummies alone}

test bias_layout-21 {an unknown row is an error} -body {
    bias_layout::row nokit
} -returnCodes error -result {unknown row "nokit"}

# ============================================================================
#  The built GDS
# ============================================================================

test bias_layout-22 {the GDS holds the top cell britia_bias with every port and probed net labelled} -body {
    lassign [bias_layout_test::gds_labels [file join $root build britia_bias.gds] britia_bias] top labels
    set missing {}
    foreach net [concat $bias_layout::ports {xn1 xn2 xp1 xo3 nb pa pb}] {
        if {$net ni $labels} { lappend missing $net }
    }
    list $top $missing [expr {[llength $labels] == [llength $bias_layout::trunks]}]
} -result {britia_bias {} 1}

test bias_layout-23 {a missing GDS is an error} -body {
    bias_layout_test::gds_labels [file join $root build nokit.gds] britia_bias
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test bias_layout-24 {a garbled GDS is an error, not an empty label list} -body {
    bias_layout_test::gds_labels [file join $root tests cases layout-garbled.gds.txt] britia_bias
} -returnCodes error -match glob -result *

test bias_layout-25 {a GDS without the bias cell is an error} -body {
    bias_layout_test::gds_labels [file join $root build britia_ota.gds] britia_bias
} -returnCodes error -match glob -result {*no cell britia_bias*}

cleanupTests
