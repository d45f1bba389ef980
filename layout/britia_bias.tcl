# ----------------------------------------------------------------------------
# britia_bias.tcl: bias mirrors and vcm divider from the kit's generators
# ----------------------------------------------------------------------------
#
# CELL_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_bias.tcl
#
# Sourced by tclsh (tests/bias_layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval bias_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name target} {
    snap snap  square square  stack stack  cell gencell  place place  abba abba
} {
    interp alias {} bias_layout::$name {} cell_layout::$target
}
interp alias {} bias_layout::instance {} cell_layout::instance ::bias_layout
interp alias {} bias_layout::touch {} cell_layout::touch ::bias_layout
interp alias {} bias_layout::stub {} cell_layout::stub ::bias_layout
interp alias {} bias_layout::to_strap {} cell_layout::to_strap ::bias_layout
interp alias {} bias_layout::trunk_x {} cell_layout::trunk_x ::bias_layout
interp alias {} bias_layout::draw_trunks {} cell_layout::draw_trunks ::bias_layout

# ============================================================================
#  Devices (spice/britia_bias.spice)
# ============================================================================

# ---- transistors: total w, l, fingers, drain, gate, source
set bias_layout::mos {
    XMN1   nmos  16     8    4   xn1   nb    vss
    XMN2   nmos  16     8    4   xn2   nb    vss
    XMN1C  nmos  32     0.5  4   nb    iref  xn1
    XMN2C  nmos  32     0.5  4   pa    iref  xn2
    XMP1   pmos  64     2    8   xp1   pb    vdd
    XMP1C  pmos  64     0.2  8   pb    pa    xp1
    XMO1   pmos  153.6  2    16  xo1   pb    vdd
    XMO1C  pmos  153.6  0.2  16  ib1   pa    xo1
    XMO2   pmos  128    2    16  xo2   pb    vdd
    XMO2C  pmos  128    0.2  16  ib2   pa    xo2
    XMO3   pmos  64     2    8   xo3   pb    vdd
    XMO3C  pmos  64     0.2  8   ibff  pa    xo3
    XMO4   pmos  64     2    8   xo4   pb    vdd
    XMO4C  pmos  64     0.2  8   ibc   pa    xo4
    XMO5   pmos  64     2    8   xo5   pb    vdd
    XMO5C  pmos  64     0.2  8   ibd   pa    xo5
}

# ---- rppd, w 1, drawn on its side: length, left and right ends
set bias_layout::rppd {
    XRN   62   iref  nb
    XRP   80   pb    pa
    XRT1  184  vdd   rt1
    XRT2  184  rt1   vcm
    XRB1  184  vcm   rb1
    XRB2  184  rb1   rb2
    XRB3  184  rb2   vss
}
set bias_layout::rppd_w 1

# ---- cap_cmim, a column of square units: side, units, top, bottom plate
set bias_layout::cmim {
    XCV  25.8  2  vcm  vss
}

# ============================================================================
#  Placement
# ============================================================================

# ---- rows, bottom to top: kind, ring net, order
#   "-" is a dummy of its nearest device's finger; a device named n times is
#   drawn as n units of nf / n fingers. {mirror A B ...} is the list followed
#   by its mirror image, so that every device in it has its centroid on the
#   axis. In the PMOS rows each output has a unit beside one of MP1's, and
#   the cascodes repeat the order of their mirror devices. The divider's
#   strips alternate bottom and top segments, three and two, so that both
#   have their centroid on the middle strip.
set bias_layout::rows {
    divider_1  rppd  vss  {XRB1}
    divider_2  rppd  vss  {XRT1}
    divider_3  rppd  vss  {XRB2}
    divider_4  rppd  vss  {XRT2}
    divider_5  rppd  vss  {XRB3}
    degeneration  rppd  vss  {XRN XRP}
    nmirror    nmos  vss  {- {abba XMN1 XMN2 4} -}
    ncascode   nmos  vss  {- {abba XMN1C XMN2C 2} -}
    pcascode   pmos  vdd  {- {mirror XMO1C XMO2C XMO3C XMP1C XMO1C XMO2C XMP1C XMO4C XMO1C
                                     XMO2C XMO5C XMP1C XMO1C XMO2C XMP1C XMO3C XMO4C XMO5C} -}
    pmirror    pmos  vdd  {- {mirror XMO1 XMO2 XMO3 XMP1 XMO1 XMO2 XMP1 XMO4 XMO1
                                     XMO2 XMO5 XMP1 XMO1 XMO2 XMP1 XMO3 XMO4 XMO5} -}
}

# ---- vertical Metal4 trunks, left to right; vcm and vss pass under XCV
set bias_layout::trunks {
    iref nb xn1 xn2 pa pb xp1 xo1 xo2 vdd vcm vss rt1 rb1 rb2
    xo3 xo4 xo5 ib1 ib2 ibff ibc ibd
}

# ---- ports in the subcircuit's order; every other trunk is labelled too
set bias_layout::ports {vdd vss iref ib1 ib2 ibff ibc ibd vcm}

# ---- drawing rules (um)
namespace eval bias_layout {
    variable gap          0.75    ;# strip span to strip span
    variable rppd_gap     2.0     ;# resistor head to head
    variable ring_w       0.3     ;# tap diffusion
    variable ring_space   0.6     ;# outer fingers' diffusion to the ring
    variable strap_w      0.3     ;# Metal3
    variable strap_gap    0.25
    variable stub_w       0.3     ;# Metal2
    variable trunk_w      0.5
    variable trunk_pitch  1.2
    variable row_gap      0.35
    variable well_gap     1.2     ;# nwell edge to the next row's ring
    variable cap_gap      4.0     ;# holds a top plate's landing below its plate
    variable guard_space  2.0     ;# outer guard ring to anything drawn
}

# ============================================================================
#  Tables (plain Tcl, tested by tests/bias_layout.test)
# ============================================================================

proc bias_layout::device {name} {
    variable mos
    variable rppd
    variable rppd_w
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    foreach {n l a b} $rppd {
        if {$n eq $name} {
            return [dict create kind rppd w $rppd_w l $l nf 1 a $a b $b]
        }
    }
    error "unknown device \"$name\""
}

proc bias_layout::row {name} {
    variable rows
    foreach {n kind ring order} $rows {
        if {$n eq $name} {
            return [dict create kind $kind ring $ring order $order]
        }
    }
    error "unknown row \"$name\""
}

# An order with its {abba ...} and {mirror ...} groups written out.
proc bias_layout::expand {order} {
    set units {}
    foreach item $order {
        switch -- [lindex $item 0] {
            abba {
                lappend units {*}[bias_layout::abba {*}[lrange $item 1 end]]
            }
            mirror {
                set half [lrange $item 1 end]
                if {![llength $half]} { error "an empty mirror group" }
                lappend units {*}$half {*}[lreverse $half]
            }
            default {
                if {[llength $item] != 1} { error "unknown placement \"$item\"" }
                lappend units $item
            }
        }
    }
    return $units
}

# Width from the first strip (or resistor head) to the last.
proc bias_layout::span {kind l nf} {
    if {$kind eq "rppd"} {
        return [expr {$l + 0.48}]
    }
    return [expr {$nf * ($l + 0.38)}]
}

# Units of a row in order, each a dict: name, x (centre), kind, w (finger),
# l, nf, nets (at the strips or heads, left to right), gate, xg (gate
# contact). A device named n times has nf / n fingers a unit. Strips start
# with the drain; right of the axis a unit is mirrored, so the two halves of
# a row are mirror images. A dummy copies the finger of its nearest device
# and ties every terminal to the ring net.
proc bias_layout::row_units {kind ring order} {
    variable gap
    variable rppd_gap
    if {$kind ni {nmos pmos rppd}} {
        error "a row is nmos, pmos or rppd, not \"$kind\""
    }
    set units [bias_layout::expand $order]
    set count [dict create]
    foreach u $units {
        if {$u ne "-"} { dict incr count $u }
    }

    set sizes {}
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        if {$u eq "-"} {
            set near {}
            for {set d 1} {$d < $n && $near eq ""} {incr d} {
                foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                    set v [lindex $units $j]
                    if {$near eq "" && $v ne "" && $v ne "-"} { set near $v }
                }
            }
            if {$near eq ""} { error "a row of dummies alone" }
            set dev [bias_layout::device $near]
            set fw [expr {double([dict get $dev w]) / [dict get $dev nf]}]
            lappend sizes [dict create name - kind $kind w $fw l [dict get $dev l] nf 1 \
                nets [list $ring $ring] gate $ring]
            continue
        }
        set dev [bias_layout::device $u]
        if {[dict get $dev kind] ne $kind} {
            error "$u is [dict get $dev kind], in a $kind row"
        }
        if {$kind eq "rppd"} {
            lappend sizes [dict create name $u kind rppd w [dict get $dev w] l [dict get $dev l] nf 1 \
                nets [list [dict get $dev a] [dict get $dev b]] gate {}]
            continue
        }
        set nf [dict get $dev nf]
        set copies [dict get $count $u]
        if {$nf % $copies} {
            error "$u: $nf fingers do not split into $copies units"
        }
        set nf [expr {$nf / $copies}]
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend nets [dict get $dev [expr {$k % 2 ? "s" : "d"}]]
        }
        lappend sizes [dict create name $u kind $kind w [expr {double([dict get $dev w]) / [dict get $dev nf]}] \
            l [dict get $dev l] nf $nf nets $nets gate [dict get $dev g]]
    }

    # centred on the axis
    set space [expr {$kind eq "rppd" ? $rppd_gap : $gap}]
    set width [expr {-$space}]
    foreach size $sizes {
        set width [expr {$width + [bias_layout::span $kind [dict get $size l] [dict get $size nf]] + $space}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach size $sizes {
        set s [bias_layout::span $kind [dict get $size l] [dict get $size nf]]
        set xc [expr {$x + $s / 2.0}]
        if {abs($xc) < 1e-9} { set xc 0.0 }
        set x [expr {$x + $s + $space}]
        dict set size x $xc
        if {$kind eq "rppd"} {
            dict set size xg $xc
            lappend placed $size
            continue
        }

        # an even count of fingers has a strip at the centre: the gate
        # contact goes on the finger beside it, towards the axis
        set nf [dict get $size nf]
        set off [expr {$nf % 2 ? 0.0 : ([dict get $size l] + 0.38) / 2.0}]
        if {$xc > 0} {
            dict set size nets [lreverse [dict get $size nets]]
            dict set size xg [expr {$xc - $off}]
        } else {
            dict set size xg [expr {$xc + $off}]
        }
        lappend placed $size
    }
    return $placed
}

# Terminals reached from below, as {x net}: a transistor's strips at
# x = (k - nf/2)(l + 0.38); a resistor's two heads.
proc bias_layout::strips {unit} {
    set x [dict get $unit x]
    set l [dict get $unit l]
    set nets [dict get $unit nets]
    if {[dict get $unit kind] eq "rppd"} {
        set h [expr {$l / 2.0 + 0.24}]
        return [list [expr {$x - $h}] [lindex $nets 0] [expr {$x + $h}] [lindex $nets 1]]
    }
    set nf [dict get $unit nf]
    set out {}
    set k 0
    foreach net $nets {
        lappend out [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] $net
        incr k
    }
    return $out
}

# x of the centre of every unit of a device, over all rows.
proc bias_layout::positions {name} {
    variable rows
    bias_layout::device $name
    set xs {}
    foreach {row kind ring order} $rows {
        foreach unit [bias_layout::row_units $kind $ring $order] {
            if {[dict get $unit name] eq $name} { lappend xs [dict get $unit x] }
        }
    }
    if {![llength $xs]} { error "$name is not placed" }
    return $xs
}

# Centroid of a device's gate area along its row, weighting each unit by
# its fingers.
proc bias_layout::centroid {name} {
    variable rows
    bias_layout::device $name
    set sum 0.0
    set weight 0
    foreach {row kind ring order} $rows {
        foreach unit [bias_layout::row_units $kind $ring $order] {
            if {[dict get $unit name] ne $name} continue
            set sum [expr {$sum + [dict get $unit nf] * [dict get $unit x]}]
            incr weight [dict get $unit nf]
        }
    }
    if {!$weight} { error "$name is not placed" }
    return [expr {$sum / $weight}]
}

# Devices placed next to a unit of NAME in its row, dummies left out.
proc bias_layout::neighbours {name} {
    variable rows
    bias_layout::device $name
    set found {}
    foreach {row kind ring order} $rows {
        set units [bias_layout::expand $order]
        set n [llength $units]
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $units $i] ne $name} continue
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                set v [lindex $units $j]
                if {$v ne "" && $v ne "-" && $v ne $name && $v ni $found} { lappend found $v }
            }
        }
    }
    return [lsort $found]
}

# Mean row index of the divider's top (XRT) and bottom (XRB) segments, and
# the number of each.
proc bias_layout::divider {} {
    variable rows
    set index 0
    set at [dict create XRT {} XRB {}]
    foreach {row kind ring order} $rows {
        foreach u $order {
            if {[regexp {^(XRT|XRB)\d+$} $u -> stem]} { dict lappend at $stem $index }
        }
        incr index
    }
    set out {}
    foreach stem {XRT XRB} {
        set list [dict get $at $stem]
        if {![llength $list]} { error "no $stem segment is placed" }
        lappend out $stem [llength $list] [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
    }
    return $out
}

# Nets strapped below a row (strips and heads off the ring, then the ring's
# own tie) and above it (gates off the ring).
proc bias_layout::row_nets {placed ring} {
    set below {}
    set above {}
    foreach unit $placed {
        foreach {x net} [bias_layout::strips $unit] {
            if {$net ne $ring && $net ni $below} { lappend below $net }
        }
        set gate [dict get $unit gate]
        if {$gate ne "" && $gate ne $ring && $gate ni $above} { lappend above $gate }
    }
    lappend below $ring
    return [list $below $above]
}

# Height of a row from its lower ring edge to its upper one: the ring, the
# Via1 band under the diffusion, the diffusion, the gate contacts, the ring.
proc bias_layout::row_height {wmax} {
    variable ring_w
    return [expr {2 * $ring_w + $wmax + 1.405}]
}

# Every row, bottom to top, as a dict: name, kind, ring, units, below,
# above, wmax, y0 (lower ring edge), yc (diffusion centre), ytop, and the
# straps' y by net (straps_below, straps_above). The channel between two
# rows holds the gate straps of the lower row and the strip straps of the
# upper one.
proc bias_layout::plan {} {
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
        set placed [bias_layout::row_units $kind $ring $order]
        lassign [bias_layout::row_nets $placed $ring] below above
        set wmax 0.0
        foreach unit $placed {
            set wmax [expr {max($wmax, [dict get $unit w])}]
        }
        set nb [llength $below]
        if {$previous eq ""} {
            set y0 [expr {$row_gap + $nb * $pitch}]
        } else {
            set ytop [dict get $previous ytop]
            set y0 [expr {$ytop + $row_gap + ([llength [dict get $previous above]] + $nb) * $pitch}]
            set a [dict get $previous kind]
            if {$a eq "pmos" && $kind eq "pmos" && [dict get $previous ring] ne $ring} {
                set y0 [expr {max($y0, $ytop + 0.8 + 2 * $well_gap)}]
            } elseif {"pmos" in [list $a $kind]} {
                set y0 [expr {max($y0, $ytop + 0.4 + $well_gap)}]
            }
        }
        set yc [expr {$y0 + $ring_w + 0.805 + $wmax / 2.0}]
        set ytop [expr {$y0 + [bias_layout::row_height $wmax]}]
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
        set row [dict create name $name kind $kind ring $ring units $placed below $below \
            above $above wmax $wmax y0 $y0 yc $yc ytop $ytop straps_below $sb straps_above $sa]
        lappend out $row
        set previous $row
    }
    return $out
}

# ============================================================================
#  Drawing (Magic)
# ============================================================================

# Paint through common.tcl, keeping the extent of what is drawn for the
# guard ring.
proc bias_layout::rect {layer x1 y1 x2 y2} {
    variable extent
    cell_layout::rect $layer $x1 $y1 $x2 $y2
    if {![llength $extent]} {
        set extent [list $x1 $y1 $x2 $y2]
    } else {
        lassign $extent a b c d
        set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
}

# ---- tap ring: ptap, or ntap in its nwell
proc bias_layout::ring {kind x1 y1 x2 y2} {
    variable ring_w
    if {$kind eq "pmos"} {
        lassign {nsd nsc} diff cont
    } else {
        lassign {psd psc} diff cont
    }
    set w $ring_w
    set c [expr {($w - 0.16) / 2.0}]
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
            [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] \
            [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b a2 b2
        bias_layout::rect $diff {*}$side
        bias_layout::rect m1 {*}$side
        bias_layout::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$a2 - $c}] [expr {$b2 - $c}]
    }
    if {$kind eq "pmos"} {
        bias_layout::rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# One row. A generator unit sits with its diffusion centred at yc, strips
# at the x of bias_layout::strips, Metal1 on the diffusion only, gate
# contacts on top with the generator's Metal2 bar from yc + w/2 + 0.075 to
# yc + w/2 + 0.365. A strip on the ring net runs down on Metal1 to the
# ring; any other goes through Via1 at yv and a Metal2 stub to its strap.
# The gate's stub goes up to its strap, or to the ring's upper side for a
# dummy. A resistor lies on its side and its heads' Metal2 reaches down.
proc bias_layout::draw_row {row} {
    variable ring_w
    variable ring_space
    set kind [dict get $row kind]
    set ring [dict get $row ring]
    set y0 [dict get $row y0]
    set yc [dict get $row yc]
    set ytop [dict get $row ytop]
    set below [dict get $row straps_below]
    set above [dict get $row straps_above]
    set yv [expr {$yc - [dict get $row wmax] / 2.0 - 0.445}]

    foreach unit [dict get $row units] {
        set u [dict get $unit name]
        set xc [dict get $unit x]
        set w [dict get $unit w]
        set l [dict get $unit l]
        set nf [dict get $unit nf]
        if {$kind eq "rppd"} {
            set cell [bias_layout::cell rppd w $w l $l bar 0 guard 0]
            getcell $cell 90 child 0 0 parent [bias_layout::snap $xc]um [bias_layout::snap $yc]um
            identify [bias_layout::instance $u]
            foreach {x net} [bias_layout::strips $unit] {
                bias_layout::to_strap $net $x $yc [dict get $below $net] below
            }
            continue
        }
        set cell [bias_layout::cell sg13_lv_$kind w $w l $l nf $nf guard 0 \
            conn_gates [expr {$nf > 1}] topc 1 botc 0 viasrc 0 viadrn 0]
        bias_layout::place $cell [bias_layout::instance [expr {$u eq "-" ? "dummy" : $u}]] $xc [expr {$yc + 0.095}]

        foreach {x net} [bias_layout::strips $unit] {
            if {$net eq $ring} {
                bias_layout::rect m1 [expr {$x - 0.13}] [expr {$y0 + $ring_w / 2.0}] [expr {$x + 0.13}] $yc
            } else {
                bias_layout::rect m1 [expr {$x - 0.13}] [expr {$yv - 0.16}] [expr {$x + 0.13}] $yc
                bias_layout::square via1 $x $yv 0.2
                bias_layout::to_strap $net $x [expr {$yv + 0.16}] [dict get $below $net] below
            }
        }

        set xg [dict get $unit xg]
        set bar [expr {$yc + $w / 2.0 + 0.15}]
        set gate [dict get $unit gate]
        if {$gate eq $ring} {
            set y [expr {$ytop - $ring_w / 2.0}]
            bias_layout::stub $xg $bar [expr {$y + 0.16}]
            bias_layout::square via1 $xg $y 0.2
        } else {
            bias_layout::to_strap $gate $xg $bar [dict get $above $gate] above
        }
    }

    # ring, tied at its lower corners to the ring net's strap
    set first [lindex [dict get $row units] 0]
    set last [lindex [dict get $row units] end]
    set reach [expr {$kind eq "rppd" ? 0.37 : 0.15}]
    set x1 [expr {[dict get $first x] - [bias_layout::span $kind [dict get $first l] [dict get $first nf]] / 2.0 - $reach - $ring_space - $ring_w}]
    set x2 [expr {[dict get $last x] + [bias_layout::span $kind [dict get $last l] [dict get $last nf]] / 2.0 + $reach + $ring_space + $ring_w}]
    bias_layout::ring $kind $x1 $y0 $x2 $ytop
    foreach x [list [expr {$x1 + $ring_w / 2.0}] [expr {$x2 - $ring_w / 2.0}]] {
        set y [expr {$y0 + $ring_w / 2.0}]
        bias_layout::square via1 $x $y 0.2
        bias_layout::to_strap $ring $x [expr {$y + 0.16}] [dict get $below $ring] below
    }
}

# Metal3 straps over their stubs, each stretched to its net's trunk.
proc bias_layout::draw_straps {} {
    variable ends
    variable strap_w
    variable trunk_w
    set h [expr {$strap_w / 2.0}]
    dict for {key xs} $ends {
        lassign $key net y
        set xt [bias_layout::trunk_x $net]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, $xt - $trunk_w / 2.0)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $xt + $trunk_w / 2.0)}]
        bias_layout::rect via3 [expr {$xt - $trunk_w / 2.0 + 0.06}] [expr {$y - 0.1}] \
            [expr {$xt + $trunk_w / 2.0 - 0.06}] [expr {$y + 0.1}]
        bias_layout::touch $net $y
        bias_layout::rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
}

# ---- MIM column over the rows, centred on the axis and on yc: each unit's
#   bottom plate meets its trunk through Via4; its top plate reaches down on
#   TopMetal1 into the gap below the plate to a TopVia1 landing on its trunk
proc bias_layout::draw_caps {yc} {
    variable cmim
    variable cap_gap
    foreach {name side units top bottom} $cmim {
        set plate [expr {$side + 1.2}]
        foreach {net reach} [list $bottom [expr {$plate / 2.0 - 0.5}] $top [expr {$side / 2.0 - 1.0}]] {
            if {abs([bias_layout::trunk_x $net]) > $reach} {
                error "the $net trunk does not pass under $name"
            }
        }
        set height [expr {$units * ($plate + $cap_gap) - $cap_gap}]
        for {set i 0} {$i < $units} {incr i} {
            set y [expr {$yc - $height / 2.0 + $i * ($plate + $cap_gap) + $plate / 2.0}]
            bias_layout::place [bias_layout::cell cap_cmim w $side l $side] [bias_layout::instance $name] 0 $y

            set x [bias_layout::trunk_x $bottom]
            bias_layout::rect via4 [expr {$x - 0.19}] [expr {$y - 1.0}] [expr {$x + 0.19}] [expr {$y + 1.0}]
            bias_layout::touch $bottom $y

            set x [bias_layout::trunk_x $top]
            set yl [expr {$y - $plate / 2.0 - $cap_gap / 2.0}]
            bias_layout::rect m6 [expr {$x - 0.82}] [expr {$yl - 0.82}] [expr {$x + 0.82}] [expr {$y - $side / 2.0 + 1.0}]
            bias_layout::rect m5 [expr {$x - 0.6}] [expr {$yl - 0.6}] [expr {$x + 0.6}] [expr {$yl + 0.6}]
            bias_layout::square via5 $x $yl 0.62
            bias_layout::square via4 $x $yl 0.4
            bias_layout::touch $top $yl
        }
    }
}

# ---- outer guard ring: ptap on vss round everything, tied to the vss
#   trunk at its lower and upper sides
proc bias_layout::draw_guard {} {
    variable extent
    variable guard_space
    variable ring_w
    variable trunk_w
    lassign $extent a b c d
    set x1 [expr {$a - $guard_space - $ring_w}]
    set y1 [expr {$b - $guard_space - $ring_w}]
    set x2 [expr {$c + $guard_space + $ring_w}]
    set y2 [expr {$d + $guard_space + $ring_w}]
    bias_layout::ring nmos $x1 $y1 $x2 $y2
    set x [bias_layout::trunk_x vss]
    foreach y [list [expr {$y1 + $ring_w / 2.0}] [expr {$y2 - $ring_w / 2.0}]] {
        bias_layout::stack $x $y 1 3 $trunk_w
        bias_layout::touch vss $y
    }
}

# Ports in order at the top of their trunks, then every other trunk's net
# under its schematic name, so that benches probe the extraction as they
# probe the schematic.
proc bias_layout::label_nets {} {
    variable ports
    variable trunks
    variable reach
    set nets $ports
    foreach net $trunks {
        if {$net ni $nets} { lappend nets $net }
    }
    foreach net $nets {
        set x [bias_layout::trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        box values [bias_layout::snap [expr {$x - 0.1}]]um [bias_layout::snap [expr {$y - 0.1}]]um \
            [bias_layout::snap [expr {$x + 0.1}]]um [bias_layout::snap [expr {$y + 0.1}]]um
        label $net c metal4
        if {$net in $ports} { port make }
    }
}

proc bias_layout::draw {gds} {
    variable reach [dict create]
    variable ends [dict create]
    variable extent {}
    variable used
    cell_layout::forget
    array unset used

    load britia_bias -silent
    box values 0 0 0 0

    set plan [bias_layout::plan]
    foreach row $plan {
        bias_layout::draw_row $row
    }
    bias_layout::draw_straps
    bias_layout::draw_caps [expr {[dict get [lindex $plan end] ytop] / 2.0}]
    bias_layout::draw_guard
    bias_layout::draw_trunks
    bias_layout::label_nets

    select top cell
    gds write $gds
}

cell_layout::batch britia_bias.tcl CELL_GDS bias_layout::draw
