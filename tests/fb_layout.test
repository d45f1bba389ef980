# ----------------------------------------------------------------------------
# fb_layout.test: the feedback network's array, rows and built GDS
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout britia_fb.tcl]

# ============================================================================
#  Helpers
# ============================================================================

namespace eval fb_test {}

proc fb_test::text {path} {
    set f [open [file join $::root $path]]
    set text [read $f]
    close $f
    return $text
}

# Instance lines of britia_fb's schematic as name -> words.
proc fb_test::schematic {} {
    set found [dict create]
    foreach line [split [fb_test::text spice/britia_fb.spice] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]]} { dict set found [lindex $words 0] $words }
    }
    if {![dict size $found]} { error "no instances in spice/britia_fb.spice" }
    return $found
}

proc fb_test::param {words name} {
    foreach word $words {
        if {[regexp "^${name}=(\\S+)\$" $word -> value]} { return $value }
    }
    error "no $name in '$words'"
}

# Labels on metal in a GDS's top cell, read with KLayout's Python module.
proc fb_test::gds_labels {gds cell} {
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

# ============================================================================
#  Capacitor array
# ============================================================================

test fb-layout-1 {every bank's P and N units share one centroid} -body {
    set out {}
    foreach bank {1 2 4} {
        lassign [fb_layout::centroid ${bank}P] xp yp
        lassign [fb_layout::centroid ${bank}N] xn yn
        lappend out $bank [expr {abs($xp - $xn) < 1e-9 && abs($yp - $yn) < 1e-9}]
    }
    set out
} -result {1 1 2 1 4 1}

test fb-layout-2 {each bank is placed as often as its units, each column holds one side} -body {
    fb_layout::check_array
    set count [dict create]
    foreach slot [fb_layout::slots] { dict incr count [lindex $slot 0] }
    lmap label {1P 1N 2P 2N 4P 4N} { dict get $count $label }
} -result {9 9 8 8 17 17}

test fb-layout-3 {centroid: a known answer in slot pitches, column and row} -setup {
    set saved [list $fb_layout::array $fb_layout::columns]
    set fb_layout::columns 3
    set fb_layout::array {
        1P -- 4N
        1P 2N 4N
    }
} -body {
    list [fb_layout::centroid 1P] [fb_layout::centroid 4N] [fb_layout::centroid 2N]
} -cleanup {
    lassign $saved fb_layout::array fb_layout::columns
} -result {{0.0 0.5} {2.0 0.5} {1.0 0.0}}

test fb-layout-4 {two P units of different banks exchanged move both centroids off the N side's} -setup {
    set saved $fb_layout::array
    # top row, column 0 (2P) and column 4 (4P)
    set fb_layout::array [lreplace [lreplace $fb_layout::array 0 0 4P] 4 4 2P]
} -body {
    lassign [fb_layout::centroid 2P] x2
    lassign [fb_layout::centroid 2N] x2n
    lassign [fb_layout::centroid 4P] x4
    lassign [fb_layout::centroid 4N] x4n
    list [format %.4f [expr {$x2 - $x2n}]] [format %.4f [expr {$x4 - $x4n}]]
} -cleanup {
    set fb_layout::array $saved
} -result {0.5000 -0.2353}

test fb-layout-5 {a bank placed too few times is an error} -setup {
    set saved $fb_layout::array
    set fb_layout::array [lreplace $fb_layout::array 4 4 --]
} -body {
    fb_layout::check_array
} -cleanup {
    set fb_layout::array $saved
} -returnCodes error -result {bank 4P is placed 16 times, needs 17}

test fb-layout-6 {a column with both sides is an error} -setup {
    set saved $fb_layout::array
    set fb_layout::array [lreplace $fb_layout::array 0 0 2N]
} -body {
    fb_layout::check_array
} -cleanup {
    set fb_layout::array $saved
} -returnCodes error -result {column 0 holds both sides}

test fb-layout-7 {a column's buses sit either side of its centre, one bus on it} -body {
    set pitch [fb_layout::pitch]
    list [fb_layout::column_nets 0] \
        [format %.3f [expr {[fb_layout::bus_x 0 inp] - [fb_layout::column_x 0]}]] \
        [format %.3f [expr {[fb_layout::bus_x 0 x2p] - [fb_layout::column_x 0]}]] \
        [format %.3f [expr {[fb_layout::bus_x 7 x4p] - [fb_layout::column_x 7]}]] \
        [format %.3f [expr {[fb_layout::column_x 11] + [fb_layout::column_x 0]}]]
} -result {{inp x2p} -2.500 2.500 0.000 0.000}

test fb-layout-29 {C1's units take their own side, C2's and C4's the pitch's} -body {
    list [expr {[fb_layout::unit_side 1] == $fb_layout::c1_side}] \
        [expr {[fb_layout::unit_side 2] == $fb_layout::cap_side}] \
        [expr {[fb_layout::unit_side 4] == $fb_layout::cap_side}] \
        [expr {$fb_layout::c1_side < $fb_layout::cap_side}] \
        [format %.2f [expr {[fb_layout::pitch] - $fb_layout::cap_side}]]
} -result {1 1 1 1 2.20}

test fb-layout-30 {a unit side of an unknown bank is an error} -body {
    fb_layout::unit_side 3
} -returnCodes error -result {unknown bank "3"}

# ============================================================================
#  Rows
# ============================================================================

test fb-layout-8 {the P and N halves mirror about the axis, net for net} -body {
    set bad {}
    lassign [fb_layout::plan_row switches] units
    foreach pair $fb_layout::mirrored {
        lassign $pair p n
        set up [lsearch -inline -index 0 $units $p]
        set un [lsearch -inline -index 0 $units $n]
        if {abs([lindex $up 1] + [lindex $un 1]) > 1e-9 || [lindex $up 1] >= 0} {
            lappend bad "$p [lindex $up 1] / $n [lindex $un 1]"
            continue
        }
        set mirror [string map {inp inn outp outn x2p x2n x4p x4n} [lreverse [lindex $up 3]]]
        if {$mirror ne [lindex $un 3]} { lappend bad "$p [lindex $up 3] / $n [lindex $un 3]" }
    }
    set bad
} -result {}

test fb-layout-9 {a half moved off its mirror image is seen} -setup {
    set saved $fb_layout::rows
    set fb_layout::rows [string map {{XH2PP XH4PP XS2PP XS4PP} {XH4PP XH2PP XS2PP XS4PP}} $fb_layout::rows]
} -body {
    expr {abs([fb_layout::position XH2PP] + [fb_layout::position XH2NP]) > 0.5}
} -cleanup {
    set fb_layout::rows $saved
} -result 1

test fb-layout-10 {every device of the schematic is placed exactly once, and with its schematic size} -body {
    fb_layout::check_rows
    set bad {}
    dict for {name words} [fb_test::schematic] {
        if {[string match XC* $name]} continue
        set dev [fb_layout::device $name]
        set w [string trimright [fb_test::param $words w] u]
        set l [string trimright [fb_test::param $words l] u]
        if {abs($w - [dict get $dev w]) > 1e-9 || abs($l - [dict get $dev l]) > 1e-9} {
            lappend bad $name
        }
        if {[dict get $dev kind] ne "rppd" && [fb_test::param $words ng] != [dict get $dev nf]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test fb-layout-11 {the array's units and counts are the schematic's, and the bench's reference is C2's and C4's unit} -body {
    set sch [fb_test::schematic]
    set bad {}
    foreach {bank units p n} $fb_layout::banks {
        foreach name [list XC${bank}P XC${bank}N] {
            set words [dict get $sch $name]
            if {[fb_test::param $words m] != $units} { lappend bad "$name m" }
            set side [fb_layout::unit_side $bank]
            if {[string trimright [fb_test::param $words w] u] != $side} { lappend bad "$name w" }
            if {[string trimright [fb_test::param $words l] u] != $side} { lappend bad "$name l" }
        }
    }
    set bench [fb_test::text benches/fb_alone.sp]
    regexp {\.param unit=(\S+)u} $bench -> unit
    regexp {\.param units=\{bw > 1.5 \? (\d+) : \(bw > 0.5 \? (\d+) : (\d+)\)\}} $bench -> u40 u20 u10
    list $bad [expr {$unit == $fb_layout::cap_side}] $u40 $u20 $u10
} -result {{} 1 9 17 34}

test fb-layout-12 {a switch's strips alternate its summing node and switch node, ends on the summing node} -body {
    lassign [fb_layout::plan_row switches] units
    set unit [lsearch -inline -index 0 $units XS4PN]
    list [lindex $unit 3] [lindex $unit 4]
} -result {{inp x4p inp x4p inp x4p inp x4p inp} en4}

test fb-layout-13 {a switch keeps switch_gap from its neighbours, hold gates gap} -body {
    lassign [fb_layout::plan_row switches] units
    set x [dict create]
    foreach unit $units { dict set x [lindex $unit 0] [fb_layout::strips $unit] }
    list [format %.3f [expr {[lindex [dict get $x XH4PN] 0] - [lindex [dict get $x XS2PN] end-1]}]] \
        [format %.3f [expr {[lindex [dict get $x XH2PN] 0] - [lindex [dict get $x XH4PN] end-1]}]]
} -result {1.800 0.750}

test fb-layout-14 {every net reached from a row has its track} -body {
    set bad {}
    foreach {row islands} $fb_layout::rows next {decoder_p switches collectors} {
        lassign [fb_layout::plan_row $row] units
        foreach unit $units {
            foreach {x net} [fb_layout::strips $unit] {
                if {$net in {vss vdd}} continue
                if {[catch {fb_layout::track_of $next $net below}]} { lappend bad "$row $net" }
            }
            if {[lindex $unit 4] ne "" && [catch {fb_layout::track_of $row [lindex $unit 4] above}]} {
                lappend bad "$row [lindex $unit 4]"
            }
        }
    }
    set bad
} -result {}

# Edge-to-edge gaps of the collectors, bottom to top, as "lower upper gap".
proc fb_test::collector_gaps {} {
    set ::fb_layout::track_y [dict create]
    fb_layout::place_tracks collectors 0.0
    set tracks [fb_layout::channel collectors]
    set out {}
    for {set i 1} {$i < [llength $tracks] / 2} {incr i} {
        lassign [dict get $::fb_layout::track_y collectors [expr {$i - 1}]] ya wa
        lassign [dict get $::fb_layout::track_y collectors $i] yb wb
        lappend out [list [lindex $tracks [expr {2 * $i - 2}]] [lindex $tracks [expr {2 * $i}]] \
            [format %.2f [expr {($yb - $wb / 2.0) - ($ya + $wa / 2.0)}]]]
    }
    return $out
}

test fb-layout-31 {a P collector keeps pair_gap from its N twin, other neighbours collector_gap} -body {
    set bad {}
    foreach gap [fb_test::collector_gaps] {
        lassign $gap a b g
        set twins [expr {[lsort [list $a $b]] in {{inn inp} {x4n x4p} {x2n x2p}}}]
        set want [expr {$twins ? $fb_layout::pair_gap : $fb_layout::collector_gap}]
        if {abs($g - $want) > 1e-9} { lappend bad $gap }
    }
    list $bad [llength [fb_test::collector_gaps]]
} -result {{} 6}

test fb-layout-32 {collector gaps: a known answer with the twins swapped apart} -setup {
    set saved $fb_layout::channels
    dict set fb_layout::channels collectors {{outp outn} below x2n below inp below x2p below inn below}
} -body {
    fb_test::collector_gaps
} -cleanup {
    set fb_layout::channels $saved
} -result {{{outp outn} x2n 1.00} {x2n inp 1.00} {inp x2p 1.00} {x2p inn 1.00}}

test fb-layout-33 {a row's channels keep track_gap after the collectors are placed} -body {
    set fb_layout::track_y [dict create]
    fb_layout::place_tracks collectors 0.0
    set top [fb_layout::place_tracks decoder_n 0.0]
    set n [expr {[llength [fb_layout::channel decoder_n]] / 2}]
    set width 0.0
    foreach {nets serves} [fb_layout::channel decoder_n] {
        set width [expr {$width + [fb_layout::track_width [lindex $nets 0]]}]
    }
    format %.2f [expr {($top - $width) / ($n - 1)}]
} -result 0.30

# ============================================================================
#  Bad arguments
# ============================================================================

test fb-layout-15 {an unknown device is an error} -body {
    fb_layout::device nokit_device
} -returnCodes error -result {unknown device "nokit_device"}

test fb-layout-16 {a garbled array label is an error} -body {
    fb_layout::bank 4X
} -returnCodes error -result {an array label is a bank and a side, not "4X"}

test fb-layout-17 {an unknown bank is an error} -body {
    fb_layout::bank 3P
} -returnCodes error -result {unknown bank in "3P"}

test fb-layout-18 {an array that does not fill its rows is an error} -setup {
    set saved $fb_layout::array
    set fb_layout::array [lrange $fb_layout::array 0 end-1]
} -body {
    fb_layout::slots
} -cleanup {
    set fb_layout::array $saved
} -returnCodes error -result {the array's 71 labels do not fill rows of 12}

test fb-layout-19 {an island of an unknown kind is an error} -setup {
    set saved $fb_layout::rows
    set fb_layout::rows {decoder_n {{nokit vss {XI2N}}}}
} -body {
    fb_layout::plan_row decoder_n
} -cleanup {
    set fb_layout::rows $saved
} -returnCodes error -result {an island is nmos, pmos or rppd, not "nokit"}

test fb-layout-20 {a transistor in an island of the other kind is an error} -setup {
    set saved $fb_layout::rows
    set fb_layout::rows {decoder_n {{pmos vdd {XI2N}}}}
} -body {
    fb_layout::plan_row decoder_n
} -cleanup {
    set fb_layout::rows $saved
} -returnCodes error -result {XI2N is nmos, in a pmos island}

test fb-layout-21 {a net with no track on the side asked is an error} -body {
    fb_layout::track_of collectors en2 below
} -returnCodes error -result {channel collectors has no en2 track reached from below}

test fb-layout-22 {a device placed twice is an error} -setup {
    set saved $fb_layout::rows
    set fb_layout::rows [string map {{XI2N XB2N} {XI2N XI2N XB2N}} $fb_layout::rows]
} -body {
    fb_layout::check_rows
} -cleanup {
    set fb_layout::rows $saved
} -returnCodes error -result {XI2N is placed 2 times}

test fb-layout-23 {an empty rectangle is an error} -body {
    fb_layout::rect m3 1.0 1.0 0.5 2.0
} -returnCodes error -match glob -result {empty rectangle*}

# ============================================================================
#  The built GDS
# ============================================================================

test fb-layout-24 {the GDS holds the top cell britia_fb with every port and named net labelled on metal} -body {
    lassign [fb_test::gds_labels [file join $root build britia_fb.gds] britia_fb] top labels
    list $top [expr {$labels eq [lsort [concat $fb_layout::ports $fb_layout::named]]}] $labels
} -result [list britia_fb 1 [lsort [concat $fb_layout::ports $fb_layout::named]]]

test fb-layout-25 {the ports are the subcircuit's, in its order} -body {
    set line [lsearch -inline -regexp [split [fb_test::text spice/britia_fb.spice] \n] {^\.subckt britia_fb }]
    expr {[lrange $line 2 end] eq $fb_layout::ports}
} -result 1

test fb-layout-26 {a missing GDS is an error} -body {
    fb_test::gds_labels [file join $root build nokit.gds] britia_fb
} -returnCodes error -result "no [file join $root build nokit.gds] (make layout)"

test fb-layout-27 {a garbled GDS is an error, not an empty label list} -body {
    fb_test::gds_labels [file join $root tests cases layout-garbled.gds.txt] britia_fb
} -returnCodes error -match glob -result *

test fb-layout-28 {a GDS without the cell is an error} -body {
    fb_test::gds_labels [file join $root build britia_dac.gds] britia_fb
} -returnCodes error -match glob -result {*no cell britia_fb*}

cleanupTests
