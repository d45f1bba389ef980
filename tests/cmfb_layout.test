# ----------------------------------------------------------------------------
# cmfb_layout.test: the CMFB's matched rows and its built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_cmfb.tcl]

# ============================================================================
#  Helpers
# ============================================================================

namespace eval cmfb_test {}

# Labels on metal in the top cell CELL of a GDS, read with KLayout's module.
proc cmfb_test::gds_labels {gds cell} {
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
    if layout.get_info(index).layer not in (8, 10, 30, 50, 67, 126):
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

# Instance names and nets of a subcircuit in a SPICE file, as a dict.
proc cmfb_test::instances {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} { set inside 1; continue }
        if {$first eq ".ends"} { set inside 0 }
        if {$inside && [string match x* $first]} {
            set nets [lmap w [lrange $words 1 end] {
                if {[string match *=* $w] || [string match sg13_* $w] || $w in {rppd cap_cmim}} continue
                set w
            }]
            dict set found [lindex $words 0] $nets
        }
    }
    if {![dict size $found]} { error "no instances of $name in $path" }
    return $found
}

# Every unit name of every row.
proc cmfb_test::placed {} {
    set names {}
    foreach {row kind ring order} $cmfb_layout::rows {
        lappend names {*}[lmap unit [cmfb_layout::row_units $row] {lindex $unit 0}]
    }
    return $names
}

# ============================================================================
#  Matching
# ============================================================================

test cmfb_layout-1 {every matched group has its centroid on the axis within 1 nm} -body {
    set bad {}
    foreach group $cmfb_layout::matched {
        foreach name $group {
            set x [cmfb_layout::centroid $name]
            if {abs($x) > 1e-3} { lappend bad "$name at $x" }
        }
    }
    set bad
} -result {}

test cmfb_layout-2 {the sense segments interleave ABBA between the degeneration's} -body {
    cmfb_layout::expand [dict get [cmfb_layout::row resistors] order]
} -result {XRDG_1 XRDG_2 XRSP_1 XRSN_1 XRSN_2 XRSP_2 XRSP_3 XRSN_3 XRSN_4 XRSP_4 XRSP_5 XRSN_5 XRSN_6 XRSP_6 XRDG_3 XRDG_4}

test cmfb_layout-3 {the half-tails interdigitate with a diode unit at each end} -body {
    lmap unit [cmfb_layout::row_units tails] {lindex $unit 0}
} -result {- XMB XMT1 XMT2 XMT2 XMT1 XMT1 XMT2 XMT2 XMT1 XMB -}

test cmfb_layout-4 {centroid: a known answer in um, sign and scale, for a pair drawn AABB} -setup {
    set saved $cmfb_layout::rows
    set cmfb_layout::rows {sense nmos vss {XMA XMA XMB2 XMB2}}
} -body {
    list [cmfb_layout::centroid XMA] [cmfb_layout::centroid XMB2]
} -cleanup {
    set cmfb_layout::rows $saved
} -result {-1.63 1.63}

test cmfb_layout-5 {a group drawn off centre is seen: two mirror units exchanged on one side} -setup {
    set saved $cmfb_layout::rows
    set cmfb_layout::rows [string map {{{abba XMPA XMPB 4}} {XMPB XMPA XMPB XMPA XMPA XMPB XMPB XMPA}} $saved]
} -body {
    list [format %.4f [cmfb_layout::centroid XMPA]] [format %.4f [cmfb_layout::centroid XMPB]]
} -cleanup {
    set cmfb_layout::rows $saved
} -result {0.4700 -0.4700}

test cmfb_layout-6 {every transistor row mirrors about the axis, nets and all} -body {
    set bad {}
    foreach row {tails sense mirror} {
        set units [cmfb_layout::row_units $row]
        foreach a $units b [lreverse $units] {
            lassign $a ua xa - - - - sa ga
            lassign $b ub xb - - - - sb gb
            if {$ua ne $ub || abs($xa + $xb) > 1e-6 || $sa ne [lreverse $sb] || $ga ne $gb} {
                lappend bad "$row: $ua at $xa against $ub at $xb"
            }
        }
    }
    set bad
} -result {}

test cmfb_layout-7 {each unit is one finger, drain on the axis side} -body {
    lmap unit [cmfb_layout::row_units sense] {list [lindex $unit 0] [lindex $unit 5] [lindex $unit 6]}
} -result {{- 1 {vss vss}} {XMA 1 {ct1 da}} {XMB2 1 {ct2 cmc}} {XMB2 1 {cmc ct2}} {XMA 1 {da ct1}} {- 1 {vss vss}}}

# ============================================================================
#  Tables against the schematic
# ============================================================================

test cmfb_layout-8 {every device of the schematic is drawn, and nothing else} -body {
    set schematic [cmfb_test::instances [file join $root spice britia_cmfb.spice] britia_cmfb]
    set drawn [lsort -unique [lsearch -all -inline -not -exact [cmfb_test::placed] -]]
    foreach {name side top bottom} $cmfb_layout::cmim { lappend drawn $name }
    set want [lsort [dict keys $schematic]]
    expr {$want eq [lsort $drawn] ? [llength $want] : "schematic $want, drawn [lsort $drawn]"}
} -result 24

test cmfb_layout-9 {the drawn devices' nets are the schematic's} -body {
    set schematic [cmfb_test::instances [file join $root spice britia_cmfb.spice] britia_cmfb]
    set drawn [lsort -unique [lsearch -all -inline -not -exact [cmfb_test::placed] -]]
    set bad {}
    foreach name $drawn {
        set dev [cmfb_layout::device $name]
        if {[dict get $dev kind] eq "rppd"} {
            set nets [lsort [list [dict get $dev top] [dict get $dev bottom]]]
            set want [lsort [lrange [dict get $schematic $name] 0 1]]
        } else {
            set nets [list [dict get $dev d] [dict get $dev g] [dict get $dev s]]
            set want [lrange [dict get $schematic $name] 0 2]
        }
        if {$nets ne $want} { lappend bad "$name: $nets, schematic $want" }
    }
    foreach {name side top bottom} $cmfb_layout::cmim {
        if {[list $top $bottom] ne [dict get $schematic $name]} { lappend bad $name }
    }
    list [llength $drawn] $bad
} -result {23 {}}

test cmfb_layout-10 {a chain runs up and down: odd segments take their first node at the top} -body {
    list [cmfb_layout::device XRSP_1] [cmfb_layout::device XRSP_2] [cmfb_layout::device XRSP_6]
} -result {{kind rppd w 0.5 l 32 nf 1 top outp bottom rsp_1} {kind rppd w 0.5 l 32 nf 1 top rsp_2 bottom rsp_1} {kind rppd w 0.5 l 32 nf 1 top avg bottom rsp_5}}

test cmfb_layout-11 {rows stack upwards without overlap, straps in the channels between} -body {
    set bad {}
    set below -1e9
    foreach row [cmfb_layout::plan] {
        set low [tcl::mathfunc::min {*}[dict values [dict get $row straps_below]]]
        if {$low - 0.15 <= $below} { lappend bad [dict get $row name] }
        set below [tcl::mathfunc::max [dict get $row ytop] {*}[dict values [dict get $row straps_above]]]
        set below [expr {$below + 0.15}]
    }
    set bad
} -result {}

# ============================================================================
#  Bad arguments
# ============================================================================

test cmfb_layout-12 {an unknown device is an error} -body {
    cmfb_layout::device nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test cmfb_layout-13 {a segment beyond its chain is an error} -body {
    cmfb_layout::device XRSP_7
} -returnCodes error -result {unknown device "XRSP_7"}

test cmfb_layout-14 {a chain placed short of its segments is an error} -body {
    cmfb_layout::expand {XRDG XRDG {abba XRSP XRSN 4} XRDG XRDG}
} -returnCodes error -result {chain XRSP is placed in 4 segments, has 6}

test cmfb_layout-15 {an odd ABBA count is an error} -body {
    cmfb_layout::expand {{abba XMA XMB2 3}}
} -returnCodes error -result {abba needs an even count of units, not "3"}

test cmfb_layout-16 {a transistor in a row of the other kind is an error} -setup {
    set saved $cmfb_layout::rows
    set cmfb_layout::rows {mirror pmos vdd {XMA}}
} -body {
    cmfb_layout::row_units mirror
} -cleanup {
    set cmfb_layout::rows $saved
} -returnCodes error -result {XMA is nmos, in a pmos row}

test cmfb_layout-17 {fingers that do not split into the units named are an error} -setup {
    set saved $cmfb_layout::rows
    set cmfb_layout::rows {tails nmos vss {XMT1 XMT1 XMT1}}
} -body {
    cmfb_layout::row_units tails
} -cleanup {
    set cmfb_layout::rows $saved
} -returnCodes error -result {XMT1: 4 fingers do not split into 3 units}

test cmfb_layout-18 {a dummy in the resistor row is an error} -setup {
    set saved $cmfb_layout::rows
    set cmfb_layout::rows {resistors rppd vss {- XRDG XRDG XRDG XRDG}}
} -body {
    cmfb_layout::row_units resistors
} -cleanup {
    set cmfb_layout::rows $saved
} -returnCodes error -result {row resistors: a resistor row has no dummies}

test cmfb_layout-19 {an unknown row and a net with no trunk are errors} -body {
    list [catch {cmfb_layout::row nokit_row} a] $a [catch {cmfb_layout::trunk_x rsp_1} b] $b
} -result {1 {unknown row "nokit_row"} 1 {no rsp_1 trunk}}

# ============================================================================
#  The built GDS
# ============================================================================

test cmfb_layout-20 {the GDS holds the top cell britia_cmfb, every port, probed net and inner node labelled} -body {
    lassign [cmfb_test::gds_labels [file join $root build britia_cmfb.gds] britia_cmfb] top labels
    set inner {}
    foreach {stem count l from to node} $cmfb_layout::chains {
        for {set k 1} {$k < $count} {incr k} { lappend inner ${node}_$k }
    }
    set want [lsort [concat $cmfb_layout::ports $cmfb_layout::probed $inner]]
    list $top [expr {$labels eq $want}] [llength $labels]
} -result {britia_cmfb 1 24}

test cmfb_layout-21 {a missing GDS is an error} -body {
    cmfb_test::gds_labels [file join $root build nokit.gds] britia_cmfb
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test cmfb_layout-22 {a garbled GDS is an error, not an empty label list} -body {
    cmfb_test::gds_labels [file join $root tests cases layout-garbled.gds.txt] britia_cmfb
} -returnCodes error -match glob -result *

test cmfb_layout-23 {a GDS without the CMFB's cell is an error} -body {
    cmfb_test::gds_labels [file join $root build britia_ota.gds] britia_cmfb
} -returnCodes error -match glob -result {*no cell britia_cmfb*}

cleanupTests
