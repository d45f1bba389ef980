# ----------------------------------------------------------------------------
# dac_layout.test: the DAC's unit array, its placement and its built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_dac.tcl]

# ============================================================================
#  Helpers
# ============================================================================

namespace eval dac_test {}

proc dac_test::mean {values} {
    if {![llength $values]} { error "no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Centre of the array in um: x of the middle column, y of the middle row.
proc dac_test::centre {} {
    set rows [lmap row [dac_layout::plan] {
        if {![string match array_* [dict get $row name]]} continue
        set row
    }]
    set middle [lindex $rows [expr {[llength $rows] / 2}]]
    set units [dict get $middle units]
    return [list [lindex $units [expr {[llength $units] / 2}] 1] [dict get $middle yc]]
}

# Labels on metal in the top cell CELL of a GDS, read with KLayout's module.
proc dac_test::gds_labels {gds cell} {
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
    info = layout.get_info(index)
    if info.layer not in (8, 10, 30, 50, 67, 126):
        continue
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
proc dac_test::instances {path name} {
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
#  Common centroid
# ============================================================================

test dac_layout-1 {every bit's units, 32 to 1, have their centroid on the centre slot} -body {
    set out {}
    foreach bit {5 4 3 2 1 0} {
        set n [llength [lsearch -all -index 0 [dac_layout::slots] $bit]]
        lappend out $bit $n [dac_layout::centroid $bit]
    }
    set out
} -result {5 32 {0.0 0.0} 4 16 {0.0 0.0} 3 8 {0.0 0.0} 2 4 {0.0 0.0} 1 2 {0.0 0.0} 0 1 {0.0 0.0}}

test dac_layout-2 {in the drawn rows each bit's centroid is the array's centre within 1 nm} -body {
    lassign [dac_test::centre] xc yc
    set bad {}
    set found_counts {}
    foreach bit {5 4 3 2 1 0} {
        set found [dac_layout::positions $bit]
        set x [dac_test::mean [lmap p $found {lindex $p 0}]]
        set y [dac_test::mean [lmap p $found {lindex $p 1}]]
        if {abs($x - $xc) > 1e-3 || abs($y - $yc) > 1e-3} {
            lappend bad "bit $bit at $x $y"
        }
        lappend found_counts [llength $found]
    }
    list $bad $found_counts
} -result {{} {32 16 8 4 2 1}}

test dac_layout-3 {the diode's lone unit leaves its centroid 1/13 of a column off the centre} -body {
    lassign [dac_layout::centroid D] dx dy
    list [format %.4f $dx] [format %.4f $dy] [dac_layout::centroid C]
} -result {-0.0769 0.0000 {0.0 0.0}}

test dac_layout-4 {centroid: a known answer in slot pitches, sign and scale} -setup {
    set saved $dac_layout::array
    set dac_layout::array {
        1 1 -
        - 0 -
        - - 5
    }
} -body {
    list [dac_layout::centroid 1] [dac_layout::centroid 5] [dac_layout::centroid 0]
} -cleanup {
    set dac_layout::array $saved
} -result {{-0.5 -1.0} {1.0 1.0} {0.0 0.0}}

test dac_layout-5 {a bit drawn off centre is seen: one 5 and one 4 exchanged on one side} -setup {
    set saved $dac_layout::array
    set dac_layout::array [lreplace $dac_layout::array 1 2 5 4]
} -body {
    list [dac_layout::centroid 5] [dac_layout::centroid 4]
} -cleanup {
    set dac_layout::array $saved
} -result {{-0.03125 0.0} {0.0625 0.0}}

# ============================================================================
#  Rows
# ============================================================================

test dac_layout-6 {array units step by their strip span and the gap: 10.38 + 0.75 um} -body {
    set row [lsearch -inline -index 1 [lmap r [dac_layout::plan] {list [dict get $r units] [dict get $r name]}] array_5]
    set units [lindex $row 0]
    list [llength $units] [format %.3f [expr {[lindex $units 1 1] - [lindex $units 0 1]}]]
} -result {11 11.130}

test dac_layout-7 {the array's rows are evenly spaced} -body {
    set ys [lmap r [dac_layout::plan] {
        if {![string match array_* [dict get $r name]]} continue
        dict get $r yc
    }]
    set steps [lsort -unique [lmap a [lrange $ys 0 end-1] b [lrange $ys 1 end] {format %.4f [expr {$b - $a}]}]]
    list [llength $ys] [llength $steps]
} -result {11 1}

test dac_layout-8 {every device of the schematic is in the layout's tables} -body {
    set placed {}
    foreach order [dac_layout::array_rows] {
        lappend placed {*}$order
    }
    foreach {name kind ring order} $dac_layout::rows {
        lappend placed {*}$order
    }
    foreach {name side units top bottom x} $dac_layout::cmim {
        lappend placed $name
    }
    set missing {}
    foreach name [dac_test::instances [file join $root spice britia_dac.spice] britia_dac] {
        if {$name ni $placed && "${name}_1" ni $placed} { lappend missing $name }
    }
    set missing
} -result {}

test dac_layout-9 {strips alternate drain and source, and a dummy sits on the ring net} -body {
    set units [dac_layout::row_units nmos vss {- XMSR}]
    list [lindex $units 0 6] [lindex $units 0 7] [lindex $units 1 6] [lindex $units 1 7]
} -result {{vss vss} vss {vhi vsr vhi vsr vhi} vhi}

test dac_layout-10 {a device named twice is drawn as two units of half its fingers} -body {
    lmap unit [dac_layout::row_units pmos vdd {XMPD XMPO XMPO XMPD}] {lindex $unit 5}
} -result {1 1 1 1}

# ============================================================================
#  Bad arguments
# ============================================================================

test dac_layout-11 {an unknown array label is an error} -body {
    dac_layout::centroid 7
} -returnCodes error -result {unknown array label "7"}

test dac_layout-12 {a label placed too few times is an error} -setup {
    set saved $dac_layout::array
    set dac_layout::array [lreplace $dac_layout::array 2 2 4]
} -body {
    dac_layout::array_rows
} -cleanup {
    set dac_layout::array $saved
} -returnCodes error -result {label 5 is placed 31 times, needs 32}

test dac_layout-13 {an array of an even side has no centre slot} -setup {
    set saved $dac_layout::array
    set dac_layout::array {0 - - -}
} -body {
    dac_layout::slots
} -returnCodes error -cleanup {
    set dac_layout::array $saved
} -result {the array needs an odd square of slots, not 4}

test dac_layout-14 {an unknown device is an error} -body {
    dac_layout::device nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test dac_layout-15 {a row of an unknown kind is an error} -body {
    dac_layout::row_units nokit vss {XMSR}
} -returnCodes error -result {a row is nmos, pmos or rppd, not "nokit"}

test dac_layout-16 {a transistor in a row of the other kind is an error} -body {
    dac_layout::row_units pmos vdd {XMSR}
} -returnCodes error -result {XMSR is nmos, in a pmos row}

test dac_layout-17 {fingers that do not split into the units named are an error} -body {
    dac_layout::row_units nmos vss {XMSD XMSD}
} -returnCodes error -result {XMSD: 13 fingers do not split into 2 units}

test dac_layout-18 {a net with no trunk has no x} -body {
    dac_layout::trunk_x nokit_net
} -returnCodes error -result {no nokit_net trunk}

test dac_layout-19 {an empty rectangle is an error} -body {
    dac_layout::rect m3 1.0 1.0 0.5 2.0
} -returnCodes error -match glob -result {empty rectangle*}

# ============================================================================
#  The built GDS
# ============================================================================

test dac_layout-20 {the GDS holds the top cell britia_dac with every port label on metal} -body {
    lassign [dac_test::gds_labels [file join $root build britia_dac.gds] britia_dac] top labels
    list $top [expr {$labels eq [lsort $dac_layout::ports]}] $labels
} -result [list britia_dac 1 [lsort $dac_layout::ports]]

test dac_layout-21 {a missing GDS is an error} -body {
    dac_test::gds_labels [file join $root build nokit.gds] britia_dac
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test dac_layout-22 {a garbled GDS is an error, not an empty label list} -body {
    dac_test::gds_labels [file join $root tests cases layout-garbled.gds.txt] britia_dac
} -returnCodes error -match glob -result *

test dac_layout-23 {a GDS without the DAC's cell is an error} -body {
    dac_test::gds_labels [file join $root build britia_ota.gds] britia_dac
} -returnCodes error -match glob -result {*no cell britia_dac*}

cleanupTests
