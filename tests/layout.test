# ----------------------------------------------------------------------------
# layout.test: the OTA core's placement and its built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_ota.tcl]

# ============================================================================
#  Helpers
# ============================================================================

proc mean {values} {
    if {![llength $values]} { error "no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# x (and y) of every unit of a device, over all rows and cap columns
proc positions {name} {
    set found {}
    foreach {row kind fingers top order} $ota_layout::rows {
        set units [expr {$kind eq "rppd" ? [ota_layout::res_units $row] : [ota_layout::row_units $row]}]
        foreach u $units {
            if {[lindex $u 0] eq $name} { lappend found [list [lindex $u 1] $row] }
        }
    }
    foreach c [ota_layout::cap_units 0.0] {
        if {[lindex $c 0] eq $name} { lappend found [list [lindex $c 1] [lindex $c 2]] }
    }
    if {![llength $found]} { error "$name is not placed" }
    return $found
}

proc centre {name} {
    set xs [lmap p [positions $name] {lindex $p 0}]
    set ys [lmap p [positions $name] {lindex $p 1}]
    return [list [mean $xs] [lsort -unique $ys]]
}

# Labels on metal in the GDS's top cell, read with KLayout's Python module.
proc gds_labels {gds} {
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set" }
    if {![file exists $gds]} { error "no $gds (make layout)" }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print("top", " ".join(sorted(c.name for c in layout.top_cells())))
cell = layout.cell("britia_ota")
if cell is None:
    sys.exit("no cell britia_ota")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer not in (8, 10, 30, 50, 67, 126):
        continue
    for shape in cell.shapes(index).each():
        if shape.is_text():
            print("label", shape.text.string)
}
    set lines [split [exec $::env(PYTHON_EXE) -c $script $gds 2>@1] \n]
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
#  Placement orders
# ============================================================================

test layout-1 {ABBA order: equal centroids, a known answer} -body {
    set order [ota_layout::abba A B 4]
    list $order [ota_layout::centroid $order A] [ota_layout::centroid $order B]
} -result {{A B B A A B B A} 3.5 3.5}

test layout-2 {a middle unit keeps both centroids} -body {
    set order [ota_layout::abba A B 4 C]
    list [ota_layout::centroid $order A] [ota_layout::centroid $order B] [ota_layout::centroid $order C]
} -result {4.0 4.0 4.0}

test layout-3 {centroid matched groups: equal x in the drawn rows} -body {
    set bad {}
    foreach pair [dict get $ota_layout::matched centroid] {
        lassign $pair a b
        lassign [centre $a] xa rows_a
        lassign [centre $b] xb rows_b
        if {abs($xa - $xb) > 1e-9 || $rows_a ne $rows_b} {
            lappend bad "$a $xa $rows_a / $b $xb $rows_b"
        }
    }
    set bad
} -result {}

# Pairs of a matched list, NAME_* pairing the segments of two chains.
proc pairs {list} {
    set out {}
    foreach pair $list {
        lassign $pair a b
        if {[string match *_* $a] && [string index $a end] eq "*"} {
            set stem [string range $a 0 end-1]
            foreach {name l x y} $ota_layout::rppd {
                if {[string first $stem $name] == 0} {
                    lappend out [list $name [string range $b 0 end-1][string range $name [string length $stem] end]]
                }
            }
        } else {
            lappend out $pair
        }
    }
    return $out
}

test layout-4 {mirrored groups: x mirrored about the axis, on one level} -body {
    set bad {}
    foreach pair [pairs [dict get $ota_layout::matched mirror]] {
        lassign $pair a b
        lassign [centre $a] xa ya
        lassign [centre $b] xb yb
        if {abs($xa + $xb) > 1e-9 || abs($xa) < 0.5 || $ya ne $yb} {
            lappend bad "$a $xa $ya / $b $xb $yb"
        }
    }
    set bad
} -result {}

test layout-5 {a centroid check sees a group drawn off centre} -setup {
    set saved $ota_layout::rows
    set ota_layout::rows [string map [list "{abba XM1P XM1N 6 -}" "{repeat XM1P 6} - {repeat XM1N 6}"] $ota_layout::rows]
} -body {
    lassign [centre XM1P] xa
    lassign [centre XM1N] xb
    expr {abs($xa - $xb) > 10.0}
} -cleanup {
    set ota_layout::rows $saved
} -result 1

test layout-6 {units step by their span and the gap: two 2-finger l=0.5 units 2.51 um apart} -body {
    set units [ota_layout::row_units gm2]
    format %.3f [expr {[lindex $units 2 1] - [lindex $units 1 1]}]
} -result 2.510

test layout-7 {every device is placed as often as its fingers need} -body {
    set placed {}
    foreach {row kind fingers top order} $ota_layout::rows {
        dict for {name n} [ota_layout::check_counts [ota_layout::expand $order] $fingers] {
            lappend placed $name
        }
    }
    foreach {name side units top bottom} $ota_layout::cmim { lappend placed $name }
    set missing {}
    foreach {name kind w l nf d g s} $ota_layout::mos {
        if {$name ni $placed} { lappend missing $name }
    }
    foreach {name l a b} $ota_layout::rppd {
        if {$name ni $placed} { lappend missing $name }
    }
    set missing
} -result {}

test layout-8 {resistor chains: a known chain meets its neighbours on one side} -setup {
    set saved $ota_layout::rppd
    ota_layout::chain XT 3 48 a b t
} -body {
    ota_layout::orient {XT_1 XT_2 XT_3}
} -cleanup {
    set ota_layout::rppd $saved
} -result {{t_1 a} {t_1 t_2} {b t_2}}

test layout-8a {resistor rows: every two neighbours on one net meet on one side} -body {
    set bad {}
    foreach {row kind fingers top order} $ota_layout::rows {
        if {$kind ne "rppd"} continue
        set units [ota_layout::res_units $row]
        foreach a [lrange $units 0 end-1] b [lrange $units 1 end] {
            foreach net [lrange $a 3 4] {
                if {$net in [lrange $b 3 4] && [lsearch [lrange $a 3 4] $net] != [lsearch [lrange $b 3 4] $net]} {
                    lappend bad "[lindex $a 0] [lindex $b 0] $net"
                }
            }
        }
    }
    set bad
} -result {}

test layout-8b {a chain needs a count} -body {
    ota_layout::chain XT two 48 a b t
} -returnCodes error -result {a chain needs a count of segments, not "two"}

# ============================================================================
#  Bad arguments
# ============================================================================

test layout-9 {abba refuses an odd count} -body {
    ota_layout::abba XM1P XM1N 3
} -returnCodes error -result {abba needs an even count of units, not "3"}

test layout-10 {abba refuses one device twice} -body {
    ota_layout::abba XM1P XM1P 2
} -returnCodes error -match glob -result {abba needs two devices*}

test layout-11 {an unknown device is an error} -body {
    ota_layout::device nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test layout-12 {an unknown placement word is an error} -body {
    ota_layout::expand {- {spiral XM1P XM1N 6} -}
} -returnCodes error -match glob -result {unknown placement*}

test layout-13 {a device placed too few times is an error} -body {
    ota_layout::check_counts {- XM1P XM1N -} 2
} -returnCodes error -result {XM1P is placed 1 times, needs 6}

test layout-14 {fingers that do not split into units are an error} -body {
    ota_layout::check_counts {XMF2NP XMF2NN} 4
} -returnCodes error -match glob -result {XMF2NP: 10 fingers do not split*}

test layout-15 {an empty rectangle is an error} -body {
    ota_layout::rect m3 1.0 1.0 0.5 2.0
} -returnCodes error -match glob -result {empty rectangle*}

test layout-16 {a layer the script does not draw is an error} -body {
    ota_layout::rect poly 0 0 1 1
} -returnCodes error -result {layer "poly" is not drawn here}

test layout-17 {an unknown row is an error} -body {
    ota_layout::row nokit_row
} -returnCodes error -result {unknown row "nokit_row"}

test layout-18 {a resistor row is no transistor row} -body {
    ota_layout::row_units bias_res
} -returnCodes error -result {row bias_res holds no transistors}

test layout-19 {a transistor in a row of the other kind is an error} -setup {
    set saved $ota_layout::rows
    set ota_layout::rows [string map {{XMBP3 XMBP2 -} {XMBP3 XMBP2 XMB1 -}} $ota_layout::rows]
} -body {
    ota_layout::row_units pbias
} -cleanup {
    set ota_layout::rows $saved
} -returnCodes error -result {XMB1 is nmos, in a pmos row}

test layout-20 {a capacitor unit missing from its column is an error} -setup {
    set saved $ota_layout::caps
    set ota_layout::caps [string map {{XCA1P XCA1P} XCA1P} $ota_layout::caps]
} -body {
    ota_layout::cap_units 0.0
} -cleanup {
    set ota_layout::caps $saved
} -returnCodes error -result {XCA1P is placed 1 times, needs 2}

# ============================================================================
#  The built GDS
# ============================================================================

test layout-21 {the GDS holds the top cell with every port label on metal} -body {
    lassign [gds_labels [file join $root build britia_ota.gds]] top labels
    list $top [expr {$labels eq [lsort $ota_layout::ports]}] $labels
} -result [list britia_ota 1 [lsort $ota_layout::ports]]

test layout-22 {a garbled GDS is an error, not an empty label list} -body {
    gds_labels [file join $root tests cases layout-garbled.gds.txt]
} -returnCodes error -match glob -result *

test layout-23 {a missing GDS is an error} -body {
    gds_labels [file join $root build nokit.gds]
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test layout-24 {EXTBlock step refuses a file that is not there} -body {
    exec $::env(PYTHON_EXE) [file join $root layout extblock.py] [file join $root build nokit.gds] [file join $root build nokit_out.gds]
} -returnCodes error -match glob -result *

cleanupTests
