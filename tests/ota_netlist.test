# ----------------------------------------------------------------------------
# ota_netlist.test: devices by nets, loop breaks and margins
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_netlist.tcl]
set cases [file join $root tests cases]

proc cell {file} {
    ota::subckt [ota::load [file join $::cases $file]] britia_ota
}
proc elements {file} {
    dict get [cell $file] elements
}

# ---- netlist text -----------------------------------------------------------

test ota-1 {continuations are joined, comments dropped, spaces round = removed} -body {
    set lines [ota::logical "* title\nXM1 d g s b sg13_lv_nmos\n+ w = 1u ; comment\n\nR1 a b 1k \$ note"]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1]
} -result {2 {XM1 d g s b sg13_lv_nmos w=1u} {R1 a b 1k}}

test ota-2 {a subcircuit call, a MOS line and an ideal element are read} -body {
    set x [ota::element "XMT tail IB1 vss vss sg13_lv_nmos w=60u l=0.5u"]
    set m [ota::element "M3 d g s b nmos w=1u"]
    set c [ota::element "Cw_gpp gpp vss 10f"]
    list [dict get $x nodes] [dict get $x model] [dict get $x params w] \
         [dict get $m nodes] [dict get $m model] [dict get $c nodes] [dict get $c model]
} -result {{tail ib1 vss vss} sg13_lv_nmos 60u {d g s b} nmos {gpp vss} {}}

test ota-3 {the named subcircuit is read, not another one, continuations included} -body {
    set cell [cell ota_schematic.spice]
    list [lindex [dict get $cell ports] 0] [llength [dict get $cell elements]] \
         [lsearch -exact [lmap e [dict get $cell elements] {dict get $e name}] XMX] \
         [dict get [lindex [dict get $cell elements] 2] params w]
} -result {vdd 13 -1 120u}

test ota-4 {a subcircuit that is not there is an error} -body {
    ota::subckt [ota::load [file join $cases ota_schematic.spice]] nokit_ota
} -returnCodes error -result "no subcircuit nokit_ota in the netlist"

test ota-5 {a subcircuit with no .ends is an error} -body {
    ota::subckt ".subckt britia_ota a b\nR1 a b 1k\n" britia_ota
} -returnCodes error -result "subcircuit britia_ota has no .ends"

# ---- devices by their nets --------------------------------------------------

test ota-6 {schematic: the PMOS with drain outp and gate g2p is XM2P} -body {
    ota::pieces [elements ota_schematic.spice] sg13_lv_pmos outp g2p vdd
} -result XM2P

test ota-7 {extracted: a device in two pieces, one with drain and source exchanged} -body {
    list [ota::pieces [elements ota_extracted.spice] sg13_lv_nmos tail ib1 vss] \
         [ota::pieces [elements ota_extracted.spice] sg13_lv_pmos s1p s1cm vdd] \
         [ota::pieces [elements ota_extracted.spice] sg13_lv_nmos c1p inp tail]
} -result {{X0 X1} {X4 X5} X2}

test ota-8 {the model must match as well as the nets} -body {
    ota::pieces [elements ota_schematic.spice] sg13_lv_nmos outp g2p vdd
} -returnCodes error -result "no sg13_lv_nmos with drain outp, gate g2p and source vdd"

test ota-9 {a role with no device names the role} -body {
    ota::locate [elements ota_extracted.spice] {
        M1P sg13_lv_nmos c1p inp tail
        MCP sg13_lv_pmos outp cmc vdd
    }
} -returnCodes error -result "MCP: no sg13_lv_pmos with drain outp, gate cmc and source vdd"

test ota-10 {every role is found in both netlists} -body {
    set roles {MT sg13_lv_nmos tail ib1 vss  ML1N sg13_lv_pmos s1n s1cm vdd  MF2PP sg13_lv_pmos f2p gpp vdd}
    list [ota::locate [elements ota_schematic.spice] $roles] [ota::locate [elements ota_extracted.spice] $roles]
} -result {{MT XMT ML1N XML1N MF2PP XMF2PP} {MT {X0 X1} ML1N X6 MF2PP X10}}

test ota-11 {the resistor on a gate net, and none on a net without one} -body {
    list [ota::touching [elements ota_schematic.spice] rppd gpp] \
         [ota::touching [elements ota_extracted.spice] rppd gpp] \
         [catch {ota::touching [elements ota_extracted.spice] rppd cmc} message] $message
} -result {XRPP_2 X12 1 {no rppd on net cmc}}

# ---- loop breaks ------------------------------------------------------------

test ota-12 {a cut moves the named elements' terminals on the net, and only those} -body {
    set cut [ota::cut [elements ota_extracted.spice] {X4 X5 X6} s1cm s1cmload]
    list [dict get [lindex $cut 4] nodes] [dict get [lindex $cut 6] nodes] \
         [dict get [lindex $cut 8] nodes] [dict get [lindex $cut 15] nodes]
} -result {{vdd s1cmload s1p vdd} {s1n s1cmload vdd vdd} {rcp_1 s1cm vss} {s1cm vss}}

test ota-13 {a cut of an element that is not there is an error} -body {
    ota::cut [elements ota_schematic.spice] {XML1P XNONE} s1cm s1cmload
} -returnCodes error -result "no element XNONE"

test ota-14 {a cut of an element off the net is an error} -body {
    ota::cut [elements ota_schematic.spice] {XM2P} s1cm s1cmload
} -returnCodes error -result "XM2P has no terminal on s1cm"

test ota-15 {the rewritten netlist holds the break and the injection, and the rest as it was} -body {
    set text [ota::load [file join $cases ota_schematic.spice]]
    set cell [ota::subckt $text britia_ota]
    set cut [ota::cut [dict get $cell elements] {XRPP_2} gpp gppdrive]
    set out [ota::rewrite $text britia_ota [dict get $cell ports] $cut [ota::tian 1 gppdrive gpp]]
    set again [ota::subckt $out britia_ota]
    set lines [lmap e [dict get $again elements] {ota::line $e}]
    list [lsearch -inline $lines XRPP_2*] [lsearch -inline $lines Etian1*] [lsearch -inline $lines Cw_gpp*] \
         [llength [dict get [ota::subckt $out other] elements]]
} -result {{XRPP_2 rpp_1 gppdrive vss rppd w=0.5u l=48u b=0} {Etian1 tianm1 gpp tianv1 0 1} {Cw_gpp gpp vss 10f} 1}

test ota-16 {rewriting a subcircuit that is not there is an error} -body {
    ota::rewrite ".subckt a x\n.ends a" britia_ota {} {} {}
} -returnCodes error -result "no subcircuit britia_ota to rewrite"

# ---- figures ----------------------------------------------------------------

test ota-17 {the smallest figure, whichever comes first} -body {
    list [ota::worst {MC1P 61.5 ML1P 48.2 M1P 75}] [ota::worst {ML1P 48.2 MC1P 61.5}] \
         [ota::worst {MC1P -3 ML1P 48.2}]
} -result {{ML1P 48.2} {ML1P 48.2} {MC1P -3}}

test ota-18 {no figure, or one that is not a number, is an error} -body {
    list [catch {ota::worst {}} a] $a [catch {ota::worst {M1P 50 MT nan}} b] $b
} -result {1 {no figures to compare} 1 {MT is not a number: nan}}

test ota-19 {only name = number lines are figures} -body {
    ota::figures "vin_cm = 6.7e-01\nhr3 = 1.2e+02\nheadroom: smallest margin at MT\nwarn = failed\nx = 1, 2\nhr4 = nan"
} -result {vin_cm 6.7e-01 hr3 1.2e+02}

test ota-20 {wrdata columns: a complex vector gives .re and .im} -body {
    set data [ota::columns [file join $cases wrdata_short.txt]]
    list [dict keys $data] [dict get $data vy.im] [dict get $data vx.re]
} -result {{frequency vy.re vy.im vx.re vx.im} {-2.0000000000e+00 2.5000000000e-01} {3.0000000000e+00 -1.0000000000e+00}}

test ota-21 {a missing or garbled data file is an error} -body {
    list [catch {ota::columns [file join $cases nokit_data.txt]} a] [string match "no data file *" $a] \
         [catch {ota::columns [file join $cases wrdata_garbled.txt]} b] [string match "*nan is not a number" $b]
} -result {1 1 1 1}

# Tv and I of Tian's runs for a return ratio T and an impedance ratio A:
# Tv = T (1 + A) + A, Ti = T (1 + 1/A) + 1/A, and I = -Ti / (1 + Ti).
proc runs_for {t a} {
    set tv [ota::cadd [ota::cmul $t [list [expr {1 + $a}] 0]] [list $a 0]]
    set ti [ota::cadd [ota::cmul $t [list [expr {1 + 1.0/$a}] 0]] [list [expr {1.0/$a}] 0]]
    set i [ota::cdiv [ota::cmul {-1 0} $ti] [ota::cadd {1 0} $ti]]
    list $tv $i
}

test ota-22 {Tian's combination returns T whatever the impedance ratio} -body {
    set out {}
    foreach a {0.01 1 250} {
        lassign [runs_for {3.0 -4.0} $a] tv i
        lassign [ota::return_ratio $tv $i] re im
        lappend out [format "%.6f %.6f" $re $im]
    }
    set out
} -result {{3.000000 -4.000000} {3.000000 -4.000000} {3.000000 -4.000000}}

# A two-pole loop T = A0 / ((1 + jf/p1)(1 + jf/p2)) on 40 points a decade,
# and its exact margin.
proc two_pole {a0 p1 p2} {
    set f {}
    set db {}
    set ph {}
    for {set k 0} {$k <= 240} {incr k} {
        set x [expr {1e4 * pow(10, $k / 40.0)}]
        lappend f $x
        lappend db [expr {20*log10($a0 / hypot(1, $x/$p1) / hypot(1, $x/$p2))}]
        lappend ph [expr {-(atan($x/$p1) + atan($x/$p2)) * 180 / acos(-1)}]
    }
    list $f $db $ph
}
proc exact {a0 p1 p2} {
    set lo 1.0
    set hi 1e12
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {sqrt($lo*$hi)}]
        if {$a0 / hypot(1, $mid/$p1) / hypot(1, $mid/$p2) > 1} { set lo $mid } else { set hi $mid }
    }
    list [expr {180 - (atan($lo/$p1) + atan($lo/$p2)) * 180 / acos(-1)}] $lo
}

test ota-23 {a two-pole loop's margin and crossover, to 0.2 deg and 1 %} -body {
    set out {}
    foreach {a0 p1 p2} {1000 1e5 1e8  30 1e6 2e7} {
        set m [ota::margin {*}[two_pole $a0 $p1 $p2]]
        lassign [exact $a0 $p1 $p2] pm ugf
        lappend out [expr {abs([dict get $m pm] - $pm) < 0.2}] [expr {abs([dict get $m ugf]/$ugf - 1) < 0.01}]
    }
    set out
} -result {1 1 1 1}

test ota-24 {phase given on another branch reads the same} -body {
    lassign [two_pole 30 1e6 2e7] f db ph
    set m1 [ota::margin $f $db $ph]
    set m2 [ota::margin $f $db [lmap p $ph {expr {$p + 720}}]]
    expr {abs([dict get $m1 pm] - [dict get $m2 pm]) < 1e-9}
} -result 1

test ota-25 {the smallest margin is kept when the loop crosses unity three times} -body {
    # three crossings, at 97, 130 and 145 deg of lag
    set m [ota::margin {1e5 1.5e6 2.5e6 3.5e6} {10 -5 5 -5} {-80 -100 -160 -130}]
    list [format %.2f [dict get $m pm]] [format %.3g [dict get $m ugf]]
} -result {35.00 2.96e+06}

test ota-26 {positive feedback at low frequency, or no crossing, is an error} -body {
    lassign [two_pole 30 1e6 2e7] f db ph
    list [catch {ota::margin $f $db [lmap p $ph {expr {$p + 180}}]} a] [string match "*no negative feedback*" $a] \
         [catch {ota::margin $f [lmap d $db {expr {$d + 200}}] $ph} b] $b \
         [catch {ota::margin $f [lmap d $db {expr {$d - 60}}] $ph} c] [string match "*below unity*" $c]
} -result {1 1 1 {the loop gain never crosses unity} 1 1}

# ---- the whole chain on a loop of known return ratio, through ngspice -------

test ota-27 {a known loop broken by a cut and measured by Tian's runs in ngspice} -setup {
    set folder [makeDirectory tian_loop]
} -body {
    set text [ota::load [file join $cases tian_loop.spice]]
    set cell [ota::subckt $text loopcell]
    set cut [ota::cut [dict get $cell elements] {G1 Rc} b c]
    ota::save [file join $folder cell.spice] \
        [ota::rewrite $text loopcell [dict get $cell ports] $cut [ota::tian 1 b c]]
    ota::save [file join $folder loop.sp] [join [list \
        "* known loop" ".include cell.spice" "X1 p loopcell" [ota::tian_sources 1] \
        ".control" "set wr_vecnames" "set wr_singlescale" "op" \
        [ota::tian_runs x1 {b c} {1} t] ".endc" ".end"] \n]
    ota::simulate [file join $folder loop.sp] t_v.txt t_i.txt
    set m [ota::tian_margin [file join $folder t_v.txt] [file join $folder t_i.txt]]
    set r2 [expr {1.0 / (1/10e3 + 1/50e3)}]
    lassign [exact [expr {1e-3*10e3*1e-3*$r2}] [expr {1/(2*acos(-1)*10e3*15.915e-12)}] \
                   [expr {1/(2*acos(-1)*$r2*0.15915e-12)}]] pm ugf
    list [expr {abs([dict get $m pm] - $pm) < 0.3}] [expr {abs([dict get $m ugf]/$ugf - 1) < 0.02}]
} -cleanup {
    removeDirectory tian_loop
} -result {1 1}

test ota-28 {a deck that ngspice can't run is an error, not a figure} -setup {
    set folder [makeDirectory bad_deck]
} -body {
    ota::save [file join $folder bad.sp] "* bad\nX1 a nokit_cell\n.control\nop\n.endc\n.end"
    ota::simulate [file join $folder bad.sp]
} -cleanup {
    removeDirectory bad_deck
} -returnCodes error -match glob -result "ngspice failed on bad.sp: *"

test ota-29 {a bench outside signoff stops before it simulates} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    ota::setting
} -cleanup {
    array set ::env $saved
} -returnCodes error -result "SIGNOFF_HEADER is not set: run this bench through signoff"

cleanupTests
