# ----------------------------------------------------------------------------
# headroom.test: the headroom bench's roles and its worst of each cell
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches headroom.tcl]

proc schematic {cell} {
    dict get [ota::subckt [ota::load [file join $::root spice $cell.spice]] $cell] elements
}

# ---- roles ------------------------------------------------------------------

test headroom-1 {every CMFB role is one device of the CMFB's schematic} -body {
    ota::locate [schematic britia_cmfb] $headroom::cmfb
} -result {CMFB_MT1 XMT1 CMFB_MT2 XMT2 CMFB_MA XMA CMFB_MB2 XMB2 CMFB_MPA XMPA CMFB_MPB XMPB}

test headroom-2 {every OTA role is found in the OTA's schematic} -body {
    dict size [ota::locate [schematic britia_ota] $headroom::roles]
} -result 19

test headroom-3 {a CMFB whose sense device has lost its drain net fails by role} -body {
    set text [ota::load [file join $root spice britia_cmfb.spice]]
    set broken [regsub -line {^XMA\s+da\s} $text "XMA   dx   "]
    ota::locate [dict get [ota::subckt $broken britia_cmfb] elements] $headroom::cmfb
} -returnCodes error -result "CMFB_MA: no sg13_lv_nmos with drain da, gate avg and source ct1"

# ---- the worst of each cell ---------------------------------------------------

test headroom-4 {each cell's worst is taken from its own roles, in either order} -body {
    set margins {MT 90.0 CMFB_MA 30.0 M1P 80.0 CMFB_MT1 100.0}
    set reversed [lreverse $margins]
    set flipped {}
    foreach {value role} $reversed { lappend flipped $role $value }
    list [headroom::cell_worst $margins ota] [headroom::cell_worst $margins cmfb] \
         [headroom::cell_worst $flipped ota] [headroom::cell_worst $flipped cmfb]
} -result {{M1P 80.0} {CMFB_MA 30.0} {M1P 80.0} {CMFB_MA 30.0}}

test headroom-5 {a cell with no margin, a cell not known, or a garbled margin fails} -body {
    list [catch {headroom::cell_worst {MT 90.0} cmfb} a] $a \
         [catch {headroom::cell_worst {MT 90.0} nokit} b] $b \
         [catch {headroom::cell_worst {MT 90.0 CMFB_MA nan} cmfb} c] $c
} -result {1 {no margin of the cmfb} 1 {no cell nokit: ota or cmfb} 1 {CMFB_MA is not a number: nan}}

cleanupTests
