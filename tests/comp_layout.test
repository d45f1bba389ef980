# ----------------------------------------------------------------------------
# comp_layout.test: the comparator's placement, tracks and built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_comp.tcl]

# ============================================================================
#  Helpers
# ============================================================================

# Matched devices whose units are not at opposite x in one row.
proc unmirrored {} {
    set bad {}
    foreach pair $comp_layout::mirrored {
        lassign $pair a b
        set xa [lsort -real [comp_layout::positions $a]]
        set xb [lsort -real [lmap x [comp_layout::positions $b] {expr {-$x}}]]
        if {[llength $xa] != [llength $xb]} {
            lappend bad "$a $xa / $b $xb"
            continue
        }
        foreach p $xa q $xb {
            if {abs($p - $q) > 1e-9 || abs($p) < 0.5} { lappend bad "$a $xa / $b $xb"; break }
        }
    }
    return $bad
}

proc partner {net} {
    set i [lsearch -exact $comp_layout::partners $net]
    return [expr {$i < 0 ? $net : [lindex $comp_layout::partners [expr {$i ^ 1}]]}]
}

# Labels on metal in a GDS's top cell, read with KLayout's Python module.
proc gds_labels {gds cell} {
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
    set lines [split [exec $::env(PYTHON_EXE) -c $script $gds $cell 2>@1] \n]
    set top {}
    set labels {}
    foreach line $lines {
        switch -- [lindex $line 0] {
            top   { set top [lrange $line 1 end] }
            label { lappend labels [lindex $line 1] }
        }
    }
    return [list $top [lsort -unique $labels]]
}

# ============================================================================
#  Placement
# ============================================================================

test comp-layout-1 {the input pair's two devices share one centroid, on the axis} -body {
    list [format %.3f [comp_layout::centroid XM1]] [format %.3f [comp_layout::centroid XM2]] \
        [llength [comp_layout::positions XM1]] [llength [comp_layout::positions XM2]]
} -result {0.000 0.000 6 6}

test comp-layout-2 {a pair drawn side by side is off centre by a known amount} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{- {abba XM1 XM2 6} -}" \
        "{- XM1 XM1 XM1 XM1 XM1 XM1 XM2 XM2 XM2 XM2 XM2 XM2 -}"] $comp_layout::rows]
} -body {
    list [format %.3f [comp_layout::centroid XM1]] [format %.3f [comp_layout::centroid XM2]]
} -cleanup {
    set comp_layout::rows $saved
} -result {-6.390 6.390}

test comp-layout-3 {the latch, precharge, buffer and SR latch halves mirror about the axis} -body {
    unmirrored
} -result {}

test comp-layout-4 {a half moved off its mirror image is seen} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{- XM3 XM0 XM0 XM4 -}" "{XM3 - XM0 XM0 XM4 -}"] $comp_layout::rows]
} -body {
    unmirrored
} -cleanup {
    set comp_layout::rows $saved
} -result {{XM3 -7.075 / XM4 -4.445}}

test comp-layout-5 {the unit at -x carries the mirror image of the nets at +x (a matched partner's, or its own in the input pair)} -body {
    set bad {}
    foreach {row kind order gates sd} $comp_layout::rows {
        set units [comp_layout::row_units $row]
        foreach unit $units other [lreverse $units] {
            lassign $unit u x w l left g right
            lassign $other v y w2 l2 left2 g2 right2
            if {$u eq $v} {
                set want [list $right2 $g2 $left2]
            } else {
                set want [list [partner $right2] [partner $g2] [partner $left2]]
            }
            if {abs($x + $y) > 1e-9 || $w != $w2 || $l != $l2 || [list $left $g $right] ne $want} {
                lappend bad "$row $u $x"
            }
        }
    }
    set bad
} -result {}

test comp-layout-6 {input pair: every xa strip faces an xb strip, and tail faces tail} -body {
    set units [lrange [comp_layout::row_units pair] 1 end-1]
    set faces {}
    foreach a [lrange $units 0 end-1] b [lrange $units 1 end] {
        lappend faces "[lindex $a 6]-[lindex $b 4]"
    }
    lsort -unique $faces
} -result {tail-tail xa-xb xb-xa}

# ============================================================================
#  Tracks
# ============================================================================

test comp-layout-7 {every row's tracks are complete and keep their nets apart} -body {
    foreach {row kind order gates sd} $comp_layout::rows {
        comp_layout::tracks $row gates
        comp_layout::tracks $row sd
    }
} -result {}

test comp-layout-8 {a contact runs to its nearest trunk: a known piece} -body {
    lmap v [lindex [comp_layout::pieces sn {-4.445}] 0] {format %.3f $v}
} -result {-5.850 -4.295}

test comp-layout-9 {contacts on both sides of the axis run across it} -body {
    lmap piece [comp_layout::pieces tail {-2.755 2.755}] {lmap v $piece {format %.3f $v}}
} -result {{-2.905 2.905}}

test comp-layout-10 {a pair's tracks take each other's mirror image} -body {
    set out {}
    foreach pieces [comp_layout::tracks pair sd] {
        foreach piece $pieces {
            lassign $piece net a b
            if {$net in {xa xb}} { lappend out $net [format %.3f $a] [format %.3f $b] }
        }
    }
    set out
} -result {xa -11.175 11.175 xb -11.175 11.175}

# ============================================================================
#  Bad arguments
# ============================================================================

test comp-layout-11 {abba refuses an odd count} -body {
    comp_layout::abba XM1 XM2 3
} -returnCodes error -result {abba needs an even count of units, not "3"}

test comp-layout-12 {an unknown device is an error} -body {
    comp_layout::centroid nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test comp-layout-13 {an unknown row is an error} -body {
    comp_layout::row_units nokit_row
} -returnCodes error -result {unknown row "nokit_row"}

test comp-layout-14 {a track side other than gates or sd is an error} -body {
    comp_layout::contacts pair nokit
} -returnCodes error -result {a track side is gates or sd, not "nokit"}

test comp-layout-15 {an unknown placement word is an error} -body {
    comp_layout::expand {- {spiral XM1 XM2 6} -}
} -returnCodes error -result {unknown placement "spiral XM1 XM2 6"}

test comp-layout-16 {a device placed too few times is an error} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{- {abba XM1 XM2 6} -}" "{- {abba XM1 XM2 4} -}"] $comp_layout::rows]
} -body {
    comp_layout::row_units pair
} -cleanup {
    set comp_layout::rows $saved
} -returnCodes error -result {XM1 is placed 4 times, needs 6}

test comp-layout-17 {a transistor in a row of the other kind is an error} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "XM9 XM7 XM5" "XM9 XM3 XM5"] $comp_layout::rows]
} -body {
    comp_layout::row_units latch_p
} -cleanup {
    set comp_layout::rows $saved
} -returnCodes error -result {XM3 is nmos, in a pmos row}

test comp-layout-18 {a net with no track is an error} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{=vss xa tail xb =vss}" "{=vss xa tail =vss}"] $comp_layout::rows]
} -body {
    comp_layout::tracks pair sd
} -returnCodes error -cleanup {
    set comp_layout::rows $saved
} -result {row pair: xb has no sd track}

test comp-layout-19 {two nets that overlap in one track are an error} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{=vss xa tail xb =vss}" "{=vss {xa tail} xb =vss}"] $comp_layout::rows]
} -body {
    comp_layout::tracks pair sd
} -returnCodes error -cleanup {
    set comp_layout::rows $saved
} -result {row pair: tail and xa overlap in one sd track}

test comp-layout-20 {a shield that shares its track is an error} -setup {
    set saved $comp_layout::rows
    set comp_layout::rows [string map [list "{=vss inp inn =vss}" "{{=vss inp} inn =vss}"] $comp_layout::rows]
} -body {
    comp_layout::tracks pair gates
} -returnCodes error -cleanup {
    set comp_layout::rows $saved
} -result {row pair: the vss shield shares a gates track}

# ============================================================================
#  The built GDS
# ============================================================================

test comp-layout-21 {the GDS holds the top cell britia_comp with every port label on metal} -body {
    lassign [gds_labels [file join $root build britia_comp.gds] britia_comp] top labels
    list $top $labels
} -result [list britia_comp [lsort $comp_layout::ports]]

test comp-layout-22 {the ports are the subcircuit's, in its order} -body {
    set text [read [set f [open [file join $root spice britia_comp.spice]]]][close $f]
    regexp -line {^\.subckt britia_comp (.*)$} $text -> pins
    expr {[string trim $pins] eq $comp_layout::ports}
} -result 1

test comp-layout-23 {a missing GDS is an error} -body {
    gds_labels [file join $root build nokit.gds] britia_comp
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test comp-layout-24 {a garbled GDS is an error, not an empty label list} -body {
    gds_labels [file join $root tests cases layout-garbled.gds.txt] britia_comp
} -returnCodes error -match glob -result *

cleanupTests
