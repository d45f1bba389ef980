# ----------------------------------------------------------------------------
# britia_cmfb.tcl: global CMFB drawn from the kit's device generators
# ----------------------------------------------------------------------------
#
# CELL_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_cmfb.tcl
#
# Sourced by tclsh (tests/cmfb_layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval cmfb_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name target} {
    snap snap  rect rect  square square  cell gencell  place place  abba abba
} {
    interp alias {} cmfb_layout::$name {} cell_layout::$target
}
interp alias {} cmfb_layout::instance {} cell_layout::instance ::cmfb_layout
interp alias {} cmfb_layout::touch {} cell_layout::touch ::cmfb_layout
interp alias {} cmfb_layout::stub {} cell_layout::stub ::cmfb_layout
interp alias {} cmfb_layout::to_strap {} cell_layout::to_strap ::cmfb_layout
interp alias {} cmfb_layout::trunk_x {} cell_layout::trunk_x ::cmfb_layout
interp alias {} cmfb_layout::draw_trunks {} cell_layout::draw_trunks ::cmfb_layout

# ============================================================================
#  Devices (spice/britia_cmfb.spice)
# ============================================================================

# ---- transistors: total w, l, fingers, drain, gate, source
set cmfb_layout::mos {
    XMB   nmos  8   4     2  ibc  ibc  vss
    XMT1  nmos  16  4     4  ct1  ibc  vss
    XMT2  nmos  16  4     4  ct2  ibc  vss
    XMA   nmos  10  0.5   2  da   avg  ct1
    XMB2  nmos  10  0.5   2  cmc  vcm  ct2
    XMPA  pmos  24  0.75  4  da   da   vdd
    XMPB  pmos  24  0.75  4  cmc  da   vdd
}

# ---- rppd w 0.5 as series chains of equal segments NAME_1 .. NAME_n:
#   segments, length of each, first end, last end, stem of the inner nodes
set cmfb_layout::chains {
    XRSP  6  32    outp  avg  rsp
    XRSN  6  32    outn  avg  rsn
    XRDG  4  32.5  ct1   ct2  rdg
}

# ---- cap_cmim: side, top plate, bottom plate
set cmfb_layout::cmim {
    XCC  10  cmc  vdd
}

# ============================================================================
#  Placement
# ============================================================================

# ---- rows, bottom to top: kind, ring net, order
#   "-" is a dummy of its nearest device's finger; a transistor named n times
#   is drawn as n units of nf / n fingers; a chain's name stands for its next
#   segment, left to right; {abba A B n} is n units of each in ABBA order.
#   The degeneration's segments flank the sense segments, so that the end
#   segments of the two chains see neighbours as the inner ones do.
set cmfb_layout::rows {
    resistors  rppd  vss  {XRDG XRDG {abba XRSP XRSN 6} XRDG XRDG}
    tails      nmos  vss  {- XMB {abba XMT1 XMT2 4} XMB -}
    sense      nmos  vss  {- {abba XMA XMB2 2} -}
    mirror     pmos  vdd  {- {abba XMPA XMPB 4} -}
}

# ---- matched groups, each with one centroid on the axis
set cmfb_layout::matched {
    {XRSP XRSN XRDG} {XMT1 XMT2 XMB} {XMA XMB2} {XMPA XMPB}
}

# ---- vertical Metal4 trunks, left to right about the axis; XCC sits over
#   the cmc and vdd trunks
set cmfb_layout::trunks {outp outn avg vcm ct1 ct2 ibc vss da cmc vdd}

# ---- ports in the subcircuit's order; internal nets labelled on their trunk
set cmfb_layout::ports {vdd vss outp outn vcm cmc ibc}
set cmfb_layout::probed {avg da ct1 ct2}

# ---- drawing rules (um)
namespace eval cmfb_layout {
    variable gap          0.75    ;# strip to strip between units
    variable res_pitch    1.2     ;# segment to segment
    variable res_keep     1.4     ;# segment head to the ring's inner edge
    variable ring_w       0.3     ;# tap diffusion
    variable ring_space   0.6     ;# outer fingers' diffusion to the ring
    variable strap_w      0.3     ;# Metal3
    variable strap_gap    0.25
    variable stub_w       0.3     ;# Metal2
    variable trunk_w      0.5
    variable trunk_pitch  1.2
    variable row_gap      0.35
    variable well_gap     1.2     ;# nwell edge to the next row's ring
    variable cap_gap      4.0     ;# holds the top plate's landing below its plate
    variable guard_w      0.5     ;# the cell's guard ring
    variable guard_keep   1.5     ;# guard ring to whatever it surrounds
}

# ============================================================================
#  Tables (plain Tcl, tested by tests/cmfb_layout.test)
# ============================================================================

# A transistor as a dict (kind w l nf d g s), or a chain's segment NAME_k
# as a dict (kind rppd w l top bottom): odd segments have their first node
# at the top head, so that a chain runs up and down its row.
proc cmfb_layout::device {name} {
    variable mos
    variable chains
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    foreach {stem count l from to node} $chains {
        if {![regexp "^${stem}_(\\d+)\$" $name -> k] || $k < 1 || $k > $count} continue
        set a [expr {$k == 1 ? $from : "${node}_[expr {$k - 1}]"}]
        set b [expr {$k == $count ? $to : "${node}_$k"}]
        if {$k % 2 == 0} { lassign [list $b $a] a b }
        return [dict create kind rppd w 0.5 l $l nf 1 top $a bottom $b]
    }
    error "unknown device \"$name\""
}

proc cmfb_layout::chain {stem} {
    variable chains
    foreach {n count l from to node} $chains {
        if {$n eq $stem} { return [dict create count $count l $l from $from to $to node $node] }
    }
    return {}
}

proc cmfb_layout::row {name} {
    variable rows
    foreach {n kind ring order} $rows {
        if {$n eq $name} { return [dict create kind $kind ring $ring order $order] }
    }
    error "unknown row \"$name\""
}

# A row's order as unit names: ABBA groups expanded and each chain's name
# numbered in turn. Every chain placed must be placed whole.
proc cmfb_layout::expand {order} {
    set flat {}
    foreach item $order {
        if {[lindex $item 0] eq "abba"} {
            lappend flat {*}[cmfb_layout::abba {*}[lrange $item 1 end]]
        } elseif {[llength $item] == 1} {
            lappend flat $item
        } else {
            error "unknown placement \"$item\""
        }
    }
    set next [dict create]
    set units {}
    foreach u $flat {
        set chain [cmfb_layout::chain $u]
        if {![llength $chain]} {
            lappend units $u
            continue
        }
        dict incr next $u
        lappend units ${u}_[dict get $next $u]
    }
    dict for {stem n} $next {
        set want [dict get [cmfb_layout::chain $stem] count]
        if {$n != $want} { error "chain $stem is placed in $n segments, has $want" }
    }
    return $units
}

# Units of a row in order: name, x of the unit's centre, kind, finger
# width, l, fingers, terminals and gate. A transistor's terminals are its
# strips left to right, drain first on the axis side of the unit, so the
# row mirrors about x = 0; a segment's are its top and bottom heads. A dummy
# copies the finger of its nearest device and ties every terminal to the
# ring net.
proc cmfb_layout::row_units {name} {
    variable gap
    variable res_pitch
    set row [cmfb_layout::row $name]
    set kind [dict get $row kind]
    set ring [dict get $row ring]
    if {$kind ni {nmos pmos rppd}} {
        error "a row is nmos, pmos or rppd, not \"$kind\""
    }
    set order [cmfb_layout::expand [dict get $row order]]
    set count [dict create]
    foreach u $order {
        if {$u ne "-"} { dict incr count $u }
    }

    set sizes {}
    set n [llength $order]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $order $i]
        set near $u
        for {set d 1} {$near eq "-" && $d < $n} {incr d} {
            foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                set v [lindex $order $j]
                if {$near eq "-" && $v ne "" && $v ne "-"} { set near $v }
            }
        }
        if {$near eq "-"} { error "row $name holds only dummies" }
        set dev [cmfb_layout::device $near]
        if {[dict get $dev kind] ne $kind} {
            error "$near is [dict get $dev kind], in a $kind row"
        }
        if {$kind eq "rppd"} {
            if {$u eq "-"} { error "row $name: a resistor row has no dummies" }
            lappend sizes [list $u rppd 0.5 [dict get $dev l] 1 \
                [list [dict get $dev top] [dict get $dev bottom]] {}]
            continue
        }
        set nf [dict get $dev nf]
        set fw [expr {double([dict get $dev w]) / $nf}]
        if {$u eq "-"} {
            lappend sizes [list - $kind $fw [dict get $dev l] 1 [list $ring $ring] $ring]
            continue
        }
        set copies [dict get $count $u]
        if {$nf % $copies} {
            error "$u: $nf fingers do not split into $copies units"
        }
        set nf [expr {$nf / $copies}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [dict get $dev [expr {$k % 2 ? "s" : "d"}]]
        }
        lappend sizes [list $u $kind $fw [dict get $dev l] $nf $strips [dict get $dev g]]
    }

    # centred on the axis
    set width [expr {-$gap}]
    foreach size $sizes {
        set width [expr {$width + [cmfb_layout::span $size] + $gap}]
    }
    if {$kind eq "rppd"} { set width [expr {($n - 1) * $res_pitch}] }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach size $sizes {
        set s [cmfb_layout::span $size]
        set xc [cmfb_layout::snap [expr {$x + $s / 2.0}]]
        if {$kind ne "rppd" && $xc < 0} {
            lset size 5 [lreverse [lindex $size 5]]
        }
        lappend placed [linsert $size 1 $xc]
        set x [expr {$x + ($kind eq "rppd" ? $res_pitch : $s + $gap)}]
    }
    return $placed
}

# Width from the first strip to the last (a segment has none).
proc cmfb_layout::span {size} {
    lassign $size name kind w l nf
    if {$kind eq "rppd"} { return 0.0 }
    return [expr {$nf * ($l + 0.38)}]
}

# x of every unit of a device or chain, over all rows.
proc cmfb_layout::positions {name} {
    variable rows
    if {![llength [cmfb_layout::chain $name]]} { cmfb_layout::device $name }
    set xs {}
    foreach {row kind ring order} $rows {
        foreach unit [cmfb_layout::row_units $row] {
            set u [lindex $unit 0]
            if {$u eq $name || [regexp "^${name}_\\d+\$" $u]} {
                lappend xs [lindex $unit 1]
            }
        }
    }
    if {![llength $xs]} { error "$name is not placed" }
    return $xs
}

proc cmfb_layout::centroid {name} {
    set xs [cmfb_layout::positions $name]
    return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
}

# Terminals of a unit as {x dy net side}: dy from the row's centre to where
# the terminal's Metal2 stub starts, side below or above. A transistor's
# strips reach down through Via1 under the diffusion (those on the ring net
# stay on Metal1 to the ring, side ring), its gate up from the contact bar
# (a dummy's to the ring's upper side, side ringtop); a segment's heads sit
# at +-(l/2 + 0.24).
proc cmfb_layout::terminals {unit wmax ring} {
    lassign $unit u x kind w l nf nets gate
    if {$kind eq "rppd"} {
        set h [expr {$l / 2.0 + 0.24}]
        return [list [list $x $h [lindex $nets 0] above] [list $x [expr {-$h}] [lindex $nets 1] below]]
    }
    set out {}
    set k 0
    set yv [expr {-$wmax / 2.0 - 0.445}]
    foreach net $nets {
        set xs [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
        lappend out [list $xs $yv $net [expr {$net eq $ring ? "ring" : "below"}]]
        incr k
    }
    set xg [expr {$x + ($nf % 2 ? 0.0 : ($l + 0.38) / 2.0)}]
    lappend out [list $xg [expr {$w / 2.0 + 0.15}] $gate [expr {$gate eq $ring ? "ringtop" : "above"}]]
    return $out
}

# Nets strapped below a row (the ring's own tie last) and above it.
proc cmfb_layout::row_nets {units wmax ring} {
    set below {}
    set above {}
    foreach unit $units {
        foreach t [cmfb_layout::terminals $unit $wmax $ring] {
            lassign $t x dy net side
            if {$side eq "below" && $net ni $below} { lappend below $net }
            if {$side eq "above" && $net ni $above} { lappend above $net }
        }
    }
    lappend below $ring
    return [list $below $above]
}

# Height from a row's centre to its ring's inner edge, below and above.
proc cmfb_layout::reach {kind wmax} {
    variable res_keep
    if {$kind eq "rppd"} {
        set h [expr {$wmax / 2.0 + 0.24 + $res_keep}]
        return [list $h $h]
    }
    return [list [expr {$wmax / 2.0 + 0.805}] [expr {$wmax / 2.0 + 0.6}]]
}

# Every row, bottom to top, as a dict: name, kind, ring, units, below,
# above, wmax (a resistor row's longest segment), y0 (lower ring edge), yc,
# ytop, and the straps' y by net (straps_below, straps_above). A channel
# holds the straps above the row below it and below the row above.
proc cmfb_layout::plan {} {
    variable rows
    variable ring_w
    variable strap_w
    variable strap_gap
    variable row_gap
    variable well_gap
    set pitch [expr {$strap_w + $strap_gap}]
    set first [expr {$strap_gap + $strap_w / 2.0}]

    set out {}
    set previous {}
    foreach {name kind ring order} $rows {
        set units [cmfb_layout::row_units $name]
        set wmax 0.0
        foreach unit $units {
            set wmax [expr {max($wmax, [lindex $unit [expr {$kind eq "rppd" ? 4 : 3}]])}]
        }
        lassign [cmfb_layout::row_nets $units $wmax $ring] below above
        set nb [llength $below]
        if {$previous eq ""} {
            set y0 [expr {$row_gap + $nb * $pitch}]
        } else {
            set ytop [dict get $previous ytop]
            set y0 [expr {$ytop + $row_gap + ([llength [dict get $previous above]] + $nb) * $pitch}]
            if {"pmos" in [list $kind [dict get $previous kind]]} {
                set y0 [expr {max($y0, $ytop + 0.4 + $well_gap)}]
            }
        }
        lassign [cmfb_layout::reach $kind $wmax] down up
        set yc [expr {$y0 + $ring_w + $down}]
        set ytop [expr {$yc + $up + $ring_w}]
        set sb {}
        set i 0
        foreach net $below {
            lappend sb $net [expr {$y0 - $first - $i * $pitch}]
            incr i
        }
        set sa {}
        set i 0
        foreach net $above {
            lappend sa $net [expr {$ytop + $first + $i * $pitch}]
            incr i
        }
        set row [dict create name $name kind $kind ring $ring units $units \
            below $below above $above wmax $wmax y0 $y0 yc $yc ytop $ytop \
            straps_below $sb straps_above $sa]
        lappend out $row
        set previous $row
    }
    return $out
}

# ============================================================================
#  Drawing (Magic)
# ============================================================================

# Outer x of a row's tap ring, left and right.
proc cmfb_layout::ring_x {row} {
    variable ring_w
    variable ring_space
    set first [lindex [dict get $row units] 0]
    set last [lindex [dict get $row units] end]
    if {[dict get $row kind] eq "rppd"} {
        set margin [expr {0.25 + 1.0}]
    } else {
        set margin [expr {[cmfb_layout::span [lreplace $last 1 1]] / 2.0 + 0.15 + $ring_space}]
    }
    return [list [expr {[lindex $first 1] - $margin - $ring_w}] [expr {[lindex $last 1] + $margin + $ring_w}]]
}

# One row: units, their stubs to the straps, and the tap ring, tied at its
# lower corners to the ring net's strap. A transistor unit's diffusion is
# centred on yc; Metal1 runs down its strips to the Via1 band or the ring.
proc cmfb_layout::draw_row {row} {
    variable ring_w
    set kind [dict get $row kind]
    set ring [dict get $row ring]
    set y0 [dict get $row y0]
    set yc [dict get $row yc]
    set ytop [dict get $row ytop]
    set wmax [dict get $row wmax]
    set below [dict get $row straps_below]
    set above [dict get $row straps_above]

    foreach unit [dict get $row units] {
        lassign $unit u xc ukind w l nf nets gate
        if {$ukind eq "rppd"} {
            set cell [cmfb_layout::cell rppd w 0.5 l $l bar 0 guard 0]
            cmfb_layout::place $cell [cmfb_layout::instance $u] $xc $yc
        } else {
            set cell [cmfb_layout::cell sg13_lv_$kind w $w l $l nf $nf guard 0 \
                conn_gates [expr {$nf > 1}] topc 1 botc 0 viasrc 0 viadrn 0]
            cmfb_layout::place $cell [cmfb_layout::instance [expr {$u eq "-" ? "dummy" : $u}]] $xc [expr {$yc + 0.095}]
        }
        foreach t [cmfb_layout::terminals $unit $wmax $ring] {
            lassign $t x dy net side
            set y [expr {$yc + $dy}]
            switch -- $side {
                ring {
                    cmfb_layout::rect m1 [expr {$x - 0.13}] [expr {$y0 + $ring_w / 2.0}] [expr {$x + 0.13}] $yc
                }
                ringtop {
                    set yr [expr {$ytop - $ring_w / 2.0}]
                    cmfb_layout::stub $x $y [expr {$yr + 0.16}]
                    cmfb_layout::square via1 $x $yr 0.2
                }
                below {
                    if {$ukind eq "rppd"} {
                        cmfb_layout::to_strap $net $x $y [dict get $below $net] below
                    } else {
                        cmfb_layout::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $yc
                        cmfb_layout::square via1 $x $y 0.2
                        cmfb_layout::to_strap $net $x [expr {$y + 0.16}] [dict get $below $net] below
                    }
                }
                above {
                    cmfb_layout::to_strap $net $x $y [dict get $above $net] above
                }
            }
        }
    }

    # ring
    lassign [cmfb_layout::ring_x $row] x1 x2
    cell_layout::tap_ring [expr {$kind eq "pmos" ? "pmos" : "nmos"}] $x1 $y0 $x2 $ytop $ring_w
    foreach x [list [expr {$x1 + $ring_w / 2.0}] [expr {$x2 - $ring_w / 2.0}]] {
        set y [expr {$y0 + $ring_w / 2.0}]
        cmfb_layout::square via1 $x $y 0.2
        cmfb_layout::to_strap $ring $x [expr {$y + 0.16}] [dict get $below $ring] below
    }
}

# Metal3 straps over their stubs, stretched to the net's trunk; a named
# inner node with no trunk is labelled on its strap.
proc cmfb_layout::draw_straps {} {
    variable ends
    variable strap_w
    variable trunk_w
    variable trunks
    set h [expr {$strap_w / 2.0}]
    set count [dict create]
    dict for {key xs} $ends {
        lassign $key net y
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$net in $trunks} {
            set xt [cmfb_layout::trunk_x $net]
            set x1 [expr {min($x1, $xt - $trunk_w / 2.0)}]
            set x2 [expr {max($x2, $xt + $trunk_w / 2.0)}]
            cmfb_layout::rect via3 [expr {$xt - $trunk_w / 2.0 + 0.06}] [expr {$y - 0.1}] \
                [expr {$xt + $trunk_w / 2.0 - 0.06}] [expr {$y + 0.1}]
            cmfb_layout::touch $net $y
        }
        cmfb_layout::rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        dict incr count $net
        if {$net ni $trunks && $net ni {vss vdd}} {
            set xm [expr {($x1 + $x2) / 2.0}]
            box values [cmfb_layout::snap [expr {$xm - 0.1}]]um [cmfb_layout::snap [expr {$y - 0.1}]]um \
                [cmfb_layout::snap [expr {$xm + 0.1}]]um [cmfb_layout::snap [expr {$y + 0.1}]]um
            label $net c metal3
        }
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $trunks} {
            error "$net is strapped $n times and has no trunk"
        }
    }
}

# ---- MIM over the rows: its bottom plate meets its trunk through Via4; its
#   top plate reaches down on TopMetal1 into the gap below the plate to a
#   TopVia1 landing on its trunk
proc cmfb_layout::draw_cap {yc} {
    variable cmim
    variable cap_gap
    foreach {name side top bottom} $cmim {
        set xc [expr {([cmfb_layout::trunk_x $top] + [cmfb_layout::trunk_x $bottom]) / 2.0}]
        set plate [expr {$side + 1.2}]
        foreach {net reach} [list $bottom [expr {$plate / 2.0 - 0.5}] $top [expr {$side / 2.0 - 1.0}]] {
            if {abs([cmfb_layout::trunk_x $net] - $xc) > $reach} {
                error "the $net trunk does not pass under $name"
            }
        }
        cmfb_layout::place [cmfb_layout::cell cap_cmim w $side l $side] [cmfb_layout::instance $name] $xc $yc

        set x [cmfb_layout::trunk_x $bottom]
        cmfb_layout::rect via4 [expr {$x - 0.19}] [expr {$yc - 1.0}] [expr {$x + 0.19}] [expr {$yc + 1.0}]
        cmfb_layout::touch $bottom $yc

        set x [cmfb_layout::trunk_x $top]
        set yl [expr {$yc - $plate / 2.0 - $cap_gap / 2.0}]
        cmfb_layout::rect m6 [expr {$x - 0.82}] [expr {$yl - 0.82}] [expr {$x + 0.82}] [expr {$yc - $side / 2.0 + 1.0}]
        cmfb_layout::rect m5 [expr {$x - 0.6}] [expr {$yl - 0.6}] [expr {$x + 0.6}] [expr {$yl + 0.6}]
        cmfb_layout::square via5 $x $yl 0.62
        cmfb_layout::square via4 $x $yl 0.4
        cmfb_layout::touch $top $yl
    }
}

# ---- guard ring round the whole cell, tied to the vss trunk at both sides;
#   it clears every row's ring, strap, trunk end and the MIM by guard_keep
proc cmfb_layout::draw_guard {plan} {
    variable guard_w
    variable guard_keep
    variable reach
    variable strap_w
    variable trunk_w
    variable cmim
    set xs {}
    foreach row $plan {
        lappend xs {*}[cmfb_layout::ring_x $row]
    }
    set ys [list [expr {[tcl::mathfunc::min {*}[dict values [dict get [lindex $plan 0] straps_below]]] - $strap_w / 2.0}] \
        [expr {[dict get [lindex $plan end] ytop] + $strap_w}]]
    foreach above [lmap row $plan {dict values [dict get $row straps_above]}] {
        lappend ys {*}[lmap y $above {expr {$y + $strap_w / 2.0}}]
    }
    dict for {net list} $reach {
        set x [cmfb_layout::trunk_x $net]
        lappend xs [expr {$x - $trunk_w / 2.0}] [expr {$x + $trunk_w / 2.0}]
        foreach y $list { lappend ys [expr {$y - 0.82}] [expr {$y + 0.82}] }
    }
    foreach {name side top bottom} $cmim {
        set xc [expr {([cmfb_layout::trunk_x $top] + [cmfb_layout::trunk_x $bottom]) / 2.0}]
        lappend xs [expr {$xc - $side / 2.0 - 0.6}] [expr {$xc + $side / 2.0 + 0.6}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $guard_keep - $guard_w}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $guard_keep + $guard_w}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $guard_keep - $guard_w}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $guard_keep + $guard_w}]
    cell_layout::tap_ring nmos $x1 $y1 $x2 $y2 $guard_w
    set x [cmfb_layout::trunk_x vss]
    foreach y [list [expr {$y1 + $guard_w / 2.0}] [expr {$y2 - $guard_w / 2.0}]] {
        cell_layout::stack $x $y 1 3 $trunk_w
        cmfb_layout::touch vss $y
    }
}

# Ports on their trunks in the subcircuit's order, then the probed nets.
proc cmfb_layout::label_trunks {} {
    variable ports
    variable probed
    variable reach
    foreach net [concat $ports $probed] {
        set x [cmfb_layout::trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        box values [cmfb_layout::snap [expr {$x - 0.1}]]um [cmfb_layout::snap [expr {$y - 0.1}]]um \
            [cmfb_layout::snap [expr {$x + 0.1}]]um [cmfb_layout::snap [expr {$y + 0.1}]]um
        label $net c metal4
        if {$net in $ports} { port make }
    }
}

proc cmfb_layout::draw {gds} {
    variable reach [dict create]
    variable ends [dict create]
    variable used
    cell_layout::forget
    array unset used

    load britia_cmfb -silent
    box values 0 0 0 0

    set plan [cmfb_layout::plan]
    foreach row $plan {
        cmfb_layout::draw_row $row
    }
    cmfb_layout::draw_straps
    set tails [lsearch -inline -index 1 [lmap r $plan {list [dict get $r yc] [dict get $r name]}] tails]
    cmfb_layout::draw_cap [lindex $tails 0]
    cmfb_layout::draw_guard $plan
    cmfb_layout::draw_trunks
    cmfb_layout::label_trunks

    select top cell
    gds write $gds
}

cell_layout::batch britia_cmfb.tcl CELL_GDS cmfb_layout::draw
