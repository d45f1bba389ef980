# ----------------------------------------------------------------------------
# britia_ota.tcl: OTA core drawn from the kit's device generators
# ----------------------------------------------------------------------------
#
# OTA_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_ota.tcl
#
# Sourced by tclsh (tests/layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval ota_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the shared drawing procedures under this script's names
foreach {name target} {
    snap snap  rect rect  square square  stack stack  cell gencell  place place
    abba abba
} {
    interp alias {} ota_layout::$name {} cell_layout::$target
}

# A series chain of equal segments NAME_1 .. NAME_n from one net to another,
# its inner nodes named as in the schematic (rcp_1 ..).
proc ota_layout::chain {name count length from to node} {
    variable rppd
    if {![string is integer -strict $count] || $count < 1} {
        error "a chain needs a count of segments, not \"$count\""
    }
    for {set i 1} {$i <= $count} {incr i} {
        set a [expr {$i == 1 ? $from : "${node}_[expr {$i - 1}]"}]
        set b [expr {$i == $count ? $to : "${node}_$i"}]
        lappend rppd ${name}_$i $length $a $b
    }
}

# ============================================================================
#  Devices (spice/britia_ota.spice)
# ============================================================================

# ---- transistors: total w, l, fingers, drain, gate, source
set ota_layout::mos {
    XMB1   nmos   4    0.5   1    ib1    ib1    vss
    XMB2   nmos   4    0.5   1    ib2    ib2    vss
    XMBF   nmos   2    0.3   1    ibff   ibff   vss
    XMT    nmos   60   0.5   15   tail   ib1    vss
    XM1P   nmos   120  0.5   12   c1p    inp    tail
    XM1N   nmos   120  0.5   12   c1n    inn    tail
    XMC1P  nmos   240  0.5   24   s1p    vcasc  c1p
    XMC1N  nmos   240  0.5   24   s1n    vcasc  c1n
    XMBP1  nmos   2    0.5   1    pb     ib1    vss
    XMK    nmos   1.5  0.5   1    kk     kk     tail
    XMSP   nmos   28   0.5   7    g2p    ib1    xsp
    XMSN   nmos   28   0.5   7    g2n    ib1    xsn
    XMF1P  nmos   80   0.5   20   outp   gf1p   vss
    XMF1N  nmos   80   0.5   20   outn   gf1n   vss
    XMF2NP nmos   20   0.3   10   f2p    gnp    vss
    XMF2NN nmos   20   0.3   10   f2n    gnn    vss
    XMBP2  pmos   8    0.5   2    pb     pb     vdd
    XMBP3  pmos   4    0.5   1    vcasc  pb     vdd
    XML1P  pmos   100  0.5   10   s1p    s1cm   vdd
    XML1N  pmos   100  0.5   10   s1n    s1cm   vdd
    XM2P   pmos   200  0.5   20   outp   g2p    vdd
    XM2N   pmos   200  0.5   20   outn   g2n    vdd
    XMCP   pmos   60   0.5   6    outp   cmc    vdd
    XMCN   pmos   60   0.5   6    outn   cmc    vdd
    XMF2PP pmos   40   0.3   4    f2p    gpp    vdd
    XMF2PN pmos   40   0.3   4    f2n    gpn    vdd
}

# ---- rppd segments, w 0.5 and no bends: length, the two ends
set ota_layout::rppd {
    XRK      40    vcasc   kk
    XRBP     48    s1n     g2p
    XRBN     48    s1p     g2n
    XRSP     48    xsp     vss
    XRSN     48    xsn     vss
    XRF1P_1  48    ib2     rf1p_1
    XRF1P_2  48    rf1p_1  gf1p
    XRF1N_1  48    ib2     rf1n_1
    XRF1N_2  48    rf1n_1  gf1n
    XRNP_1   48    ibff    rnp_1
    XRNP_2   48    rnp_1   gnp
    XRNN_1   48    ibff    rnn_1
    XRNN_2   48    rnn_1   gnn
}
ota_layout::chain XRCP 8 48 g2n s1cm rcp
ota_layout::chain XRCN 8 48 g2p s1cm rcn
ota_layout::chain XRPP 24 48 f2p gpp rpp
ota_layout::chain XRPN 24 48 f2n gpn rpn

# ---- cap_cmim: side of a square unit (um), units, top plate, bottom plate
set ota_layout::cmim {
    XCA1P  25.8  2  inp  gf1p
    XCA1N  25.8  2  inn  gf1n
    XCANP  25.8  1  inp  gnp
    XCANN  25.8  1  inn  gnn
    XCAPP  25.8  1  inp  gpp
    XCAPN  25.8  1  inn  gpn
    XCA2P  25.8  2  f2p  outp
    XCA2N  25.8  2  f2n  outn
    XCZP   7     1  g2n  s1cm
    XCZN   7     1  g2p  s1cm
    XCBP   28.5  4  s1n  g2p
    XCBN   28.5  4  s1p  g2n
}

# ============================================================================
#  Placement
# ============================================================================

# ---- rows, bottom to top: kind, fingers a unit, devices gated from above, order
#   "-" is a dummy; {abba A B n ?middle?} is n units of each in ABBA order;
#   {sequence NAME n} is NAME_1 .. NAME_n, {reverse NAME n} the same backwards
#   Both devices of a pair are gated from above. An ABBA group ends in its A
#   device, which faces the row's end dummies, so a dummy in the middle gives
#   B as much dummy beside it. The FF2 PMOS are split in two halves about
#   the axis around the cmc devices, so every row is mirrored about x = 0.
set ota_layout::rows {
    tail     nmos  1  {XMT XMB1 XMBP1}
             {- {repeat XMT 7} XMB1 {repeat XMT 8} XMK XMBP1 -}
    pair     nmos  2  {XM1P XM1N}
             {- {abba XM1P XM1N 6 -} -}
    cascode  nmos  4  {XMC1P XMC1N}
             {- {abba XMC1P XMC1N 6 -} -}
    ff1      nmos  2  {XMF1P XMF1N XMB2}
             {- {abba XMF1P XMF1N 10 {- XMB2 -}} -}
    ff2n     nmos  1  {XMF2NP XMF2NN XMBF}
             {- {abba XMF2NP XMF2NN 10 {- XMBF -}} -}
    shift    nmos  7  {XMSP XMSN}
             {- XMSP - XMSN -}
    pbias    pmos  1  {XMF2PP XMF2PN XMCP XMCN XMBP2 XMBP3}
             {- {abba XMF2PP XMF2PN 2 -} - {abba XMCP XMCN 6 {- XMBP2 XMBP3 XMBP2 -}}
              - {abba XMF2PP XMF2PN 2 -} -}
    load     pmos  1  {XML1P XML1N}
             {- {abba XML1P XML1N 10 -} -}
    gm2      pmos  2  {XM2P XM2N}
             {- {abba XM2P XM2N 10 -} -}
    bias_res rppd  1  {}
             {XRSP XRBN XRF1P_2 XRF1P_1 XRNP_2 XRNP_1
              XRCP_1 XRCP_2 XRCP_3 XRCP_4 XRCP_5 XRCP_6 XRCP_7 XRCP_8
              XRK
              XRCN_8 XRCN_7 XRCN_6 XRCN_5 XRCN_4 XRCN_3 XRCN_2 XRCN_1
              XRNN_1 XRNN_2 XRF1N_1 XRF1N_2 XRBP XRSN}
    ff2_res  rppd  1  {}
             {{reverse XRPP 24} {sequence XRPN 24}}
}

# ---- cap columns, bottom to top; a net's caps sit over its own trunk
set ota_layout::caps {
    left   {XCA1P XCA1P XCANP XCAPP XCA2P XCA2P XCZP XCBN XCBN XCBN XCBN}
    right  {XCA1N XCA1N XCANN XCAPN XCA2N XCA2N XCZN XCBP XCBP XCBP XCBP}
}

# ---- matched groups: pairs placed about one centroid, or mirrored about the
#   axis; NAME_* pairs the segments of two chains by their numbers
set ota_layout::matched {
    centroid {
        {XM1P XM1N} {XMC1P XMC1N} {XML1P XML1N} {XM2P XM2N} {XMCP XMCN}
        {XMF1P XMF1N} {XMF2NP XMF2NN} {XMF2PP XMF2PN}
    }
    mirror {
        {XCA1P XCA1N} {XCA2P XCA2N} {XCANP XCANN} {XCAPP XCAPN} {XCZP XCZN}
        {XCBN XCBP} {XMSP XMSN} {XRBN XRBP} {XRSP XRSN}
        {XRCP_* XRCN_*} {XRF1P_* XRF1N_*} {XRNP_* XRNN_*} {XRPP_* XRPN_*}
    }
}

# ============================================================================
#  Routing
# ============================================================================

# ---- vertical Metal4 trunks: net, x (um), width
#   P-side nets left of the axis, N-side nets mirrored to the right; the
#   level-shift nets follow their caps (XCBN, s1p to g2n, on the left)
set ota_layout::trunks {
    tail    0.0   0.5
    ib1    -1.2   0.5   ib2     1.2  0.5
    ibff   -2.4   0.5   pb      2.4  0.5
    vcasc  -3.6   0.5   kk      3.6  0.5
    cmc    -4.8   0.5
    vss    -6.2   1.2   vss     6.2  1.2
    vdd    -7.8   1.2   vdd     7.8  1.2
    xsp    -9.2   0.5   xsn     9.2  0.5
    c1p   -10.4   0.5   c1n    10.4  0.5
    inp   -11.6   0.5   inn    11.6  0.5
    s1p   -12.8   0.5   s1n    12.8  0.5
    s1cm  -14.0   0.5   s1cm   14.0  0.5
    g2n   -15.2   0.5   g2p    15.2  0.5
    outp  -16.4   0.5   outn   16.4  0.5
    gf1p  -17.6   0.5   gf1n   17.6  0.5
    f2p   -18.8   0.5   f2n    18.8  0.5
    gnp   -20.0   0.5   gnn    20.0  0.5
    gpp   -21.2   0.5   gpn    21.2  0.5
}

# ---- ports in the subcircuit's order
set ota_layout::ports {vdd vss inp inn outp outn cmc ib1 ib2 ibff}

# ---- drawing rules (um)
namespace eval ota_layout {
    variable pitch_gap  0.75    ;# strip to strip between units
    variable strap_w    0.3     ;# Metal3 strap
    variable power_w    0.6     ;# Metal3 strap of vdd or vss
    variable strap_gap  0.25
    variable ring_w     0.3     ;# tap diffusion
    variable row_gap    0.6
    variable well_gap   1.2     ;# nwell edge to the next NMOS ring
    variable res_pitch  1.2
    variable cap_gap    4.0     ;# Metal5 plate to plate, holds the top-plate landing
    variable cap_axis   4.0     ;# between the two columns' plates
}

# ============================================================================
#  Tables and orders (plain Tcl, tested by tests/layout.test)
# ============================================================================

proc ota_layout::device {name} {
    variable mos
    variable rppd
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    foreach {n l a b} $rppd {
        if {$n eq $name} {
            return [dict create kind rppd w 0.5 l $l a $a b $b]
        }
    }
    error "unknown device \"$name\""
}

proc ota_layout::lseq {n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $i }
    return $out
}

proc ota_layout::expand {order} {
    set units {}
    foreach item $order {
        switch -- [lindex $item 0] {
            abba {
                lappend units {*}[ota_layout::abba {*}[lrange $item 1 end]]
            }
            repeat {
                lassign $item - name n
                if {![string is integer -strict $n] || $n < 1} {
                    error "repeat needs a count, not \"$n\""
                }
                lappend units {*}[lrepeat $n $name]
            }
            sequence - reverse {
                lassign $item word name n
                if {![string is integer -strict $n] || $n < 1} {
                    error "$word needs a count, not \"$n\""
                }
                set names [lmap i [ota_layout::lseq $n] {string cat ${name}_ $i}]
                lappend units {*}[expr {$word eq "reverse" ? [lreverse $names] : $names}]
            }
            default {
                if {[llength $item] != 1} {
                    error "unknown placement \"$item\""
                }
                lappend units $item
            }
        }
    }
    return $units
}

# Units of each device in an expanded order: a device of nf fingers takes
# nf / fingers units (one unit when it has fewer fingers).
proc ota_layout::check_counts {units fingers} {
    set count [dict create]
    foreach u $units {
        if {$u ne "-"} { dict incr count $u }
    }
    dict for {name n} $count {
        set dev [ota_layout::device $name]
        if {[dict get $dev kind] eq "rppd"} {
            set want 1
        } else {
            set nf [dict get $dev nf]
            set per [expr {min($fingers, $nf)}]
            if {$nf % $per} {
                error "$name: $nf fingers do not split into units of $per"
            }
            set want [expr {$nf / $per}]
        }
        if {$n != $want} {
            error "$name is placed $n times, needs $want"
        }
    }
    return $count
}

# Mean slot of a device in an order (slots of equal width).
proc ota_layout::centroid {units name} {
    set sum 0.0
    set n 0
    set i 0
    foreach u $units {
        if {$u eq $name} {
            set sum [expr {$sum + $i}]
            incr n
        }
        incr i
    }
    if {$n == 0} {
        error "$name is not in the order"
    }
    return [expr {$sum / $n}]
}

proc ota_layout::row {name} {
    variable rows
    foreach {n kind fingers top order} $rows {
        if {$n eq $name} {
            return [dict create kind $kind fingers $fingers top $top order $order]
        }
    }
    error "unknown row \"$name\""
}

# ============================================================================
#  Drawing (Magic)
# ============================================================================

# Instance names: the schematic's name and a unit number.
proc ota_layout::instance {name} {
    variable used
    return ${name}_[incr used($name)]
}

# ---- net bookkeeping: straps and plate contacts that a trunk must reach
proc ota_layout::touch {net y} {
    variable reach
    dict lappend reach $net $y
}

# A Metal3 strap at y from x1 to x2, stretched to every trunk of its net.
proc ota_layout::strap {net y x1 x2 width} {
    variable trunks
    variable straps
    foreach {n x w} $trunks {
        if {$n eq $net} {
            set x1 [expr {min($x1, $x - $w / 2.0)}]
            set x2 [expr {max($x2, $x + $w / 2.0)}]
        }
    }
    set h [expr {$width / 2.0}]
    ota_layout::rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    lappend straps [list $net $y $width [info level -1]]
    ota_layout::touch $net $y
}

# ---- straps for one row: nets ordered from the middle outwards
#   an element that lists two nets puts both at one level, side by side
proc ota_layout::stack_straps {nets widths start direction} {
    variable strap_gap
    set at $start
    set placed {}
    foreach level $nets {
        set w [tcl::mathfunc::max {*}[lmap net $level {dict get $widths $net}]]
        set y [expr {$at + $direction * $w / 2.0}]
        foreach net $level { lappend placed $net $y }
        set at [expr {$at + $direction * ($w + $strap_gap)}]
    }
    return [list $placed $at]
}

proc ota_layout::strap_width {net} {
    variable strap_w
    variable power_w
    return [expr {$net in {vdd vss} ? $power_w : $strap_w}]
}

# ---- tap ring around a row, tied to the trunks of its net that cross it
proc ota_layout::ring {kind x1 y1 x2 y2} {
    variable ring_w
    variable trunks
    set net [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set w $ring_w
    cell_layout::tap_ring $kind $x1 $y1 $x2 $y2 $w

    # tie to the trunks: Metal1 to Metal4 at each crossing of the long sides
    set tied 0
    foreach {n x tw} $trunks {
        if {$n ne $net || $x - $tw / 2.0 < $x1 + $w || $x + $tw / 2.0 > $x2 - $w} continue
        foreach y [list [expr {$y1 + $w / 2.0}] [expr {$y2 - $w / 2.0}]] {
            ota_layout::stack $x $y 1 3 $tw
            ota_layout::touch $net $y
        }
        incr tied
    }
    if {!$tied} {
        error "no $net trunk crosses the $kind ring at $x1..$x2"
    }
}


# ============================================================================
#  Rows of transistors
# ============================================================================

# Units of a transistor row in order: name, x of the unit's centre, finger
# width, l, fingers, drain, gate, source. A dummy copies the finger of its
# nearest device and is tied to the row's body net.
proc ota_layout::row_units {name} {
    variable pitch_gap
    set row [ota_layout::row $name]
    set kind [dict get $row kind]
    if {$kind ni {nmos pmos}} {
        error "row $name holds no transistors"
    }
    set fingers [dict get $row fingers]
    set units [ota_layout::expand [dict get $row order]]
    ota_layout::check_counts $units $fingers
    set body [expr {$kind eq "pmos" ? "vdd" : "vss"}]

    # unit sizes
    set sizes {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        set u [lindex $units $i]
        if {$u eq "-"} {
            set near {}
            for {set d 1} {$d < [llength $units] && $near eq ""} {incr d} {
                foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                    set v [lindex $units $j]
                    if {$near eq "" && $v ne "" && $v ne "-"} { set near $v }
                }
            }
            set dev [ota_layout::device $near]
            lappend sizes [list [expr {double([dict get $dev w]) / [dict get $dev nf]}] [dict get $dev l] 1 $body $body $body]
        } else {
            set dev [ota_layout::device $u]
            if {[dict get $dev kind] ne $kind} {
                error "$u is [dict get $dev kind], in a $kind row"
            }
            set nf [expr {min($fingers, [dict get $dev nf])}]
            lappend sizes [list [expr {double([dict get $dev w]) / [dict get $dev nf]}] [dict get $dev l] $nf \
                [dict get $dev d] [dict get $dev g] [dict get $dev s]]
        }
    }

    # centred on the axis
    set width [expr {-$pitch_gap}]
    foreach size $sizes {
        lassign $size w l nf
        set width [expr {$width + $nf * ($l + 0.38) + $pitch_gap}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach u $units size $sizes {
        lassign $size w l nf d g s
        set span [expr {$nf * ($l + 0.38)}]
        lappend placed [list $u [expr {$x + $span / 2.0}] $w $l $nf $d $g $s]
        set x [expr {$x + $span + $pitch_gap}]
    }
    return $placed
}

# Geometry of a generator unit of nf fingers, finger width w, length l:
# strips (source/drain Metal2) at x = (k - nf/2) p, k = 0..nf, p = l + 0.38;
# even strips are the drain, odd ones the source; gate contacts at
# y = +-(w/2 + 0.22) on the side drawn. With contacts on one side only, the
# generator centres its poly, not its diffusion: the diffusion sits 0.095 um
# away from the contacts.
proc ota_layout::mos_row {name y0} {
    set row [ota_layout::row $name]
    set kind [dict get $row kind]
    set body [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set placed [ota_layout::row_units $name]
    set wmax 0.0
    foreach unit $placed {
        set wmax [expr {max($wmax, [lindex $unit 2])}]
    }

    # source/drain straps inside the diffusion band, narrowest units first
    set reach [dict create]
    foreach unit $placed {
        lassign $unit u xc w l nf d g s
        foreach net [list $d $s] {
            if {$net eq $g && $net ne $body} continue
            if {![dict exists $reach $net] || [dict get $reach $net] > $w} {
                dict set reach $net $w
            }
        }
    }
    set nets [lsort -command [list ota_layout::by_reach $reach] [dict keys $reach]]
    set widths [dict create]
    foreach n $nets { dict set widths $n [ota_layout::strap_width $n] }
    set sd [ota_layout::band_straps $nets $widths]
    if {![ota_layout::straps_fit $sd $widths $reach]} {
        variable strap_w
        foreach n $nets { dict set widths $n $strap_w }
        set sd [ota_layout::band_straps $nets $widths]
        if {![ota_layout::straps_fit $sd $widths $reach]} {
            error "row $name: straps [lsort -unique [dict keys $sd]] do not fit its narrowest fingers"
        }
    }

    # gate straps above and below
    set top {}
    set bottom {}
    foreach unit $placed {
        lassign $unit u xc w l nf d g s
        if {$u eq "-"} continue
        if {$u in [dict get $row top]} {
            if {$g ni $top} { lappend top $g }
        } elseif {$g ni $bottom} {
            lappend bottom $g
        }
    }
    set top [ota_layout::between $top]
    set bottom [ota_layout::between $bottom]
    foreach n [concat $top $bottom] { dict set widths $n [ota_layout::strap_width $n] }
    set edge [expr {$wmax / 2.0 + 0.49 + 0.3}]
    lassign [ota_layout::stack_straps $top $widths $edge 1] gtop top_end
    lassign [ota_layout::stack_straps $bottom $widths [expr {-$edge}] -1] gbottom bottom_end
    set top_end [expr {max($top_end, $wmax / 2.0 + 0.6)}]
    set bottom_end [expr {min($bottom_end, -$wmax / 2.0 - 0.6)}]

    # the row sits with its lower ring edge at y0
    variable ring_w
    set yc [expr {$y0 + $ring_w + 0.15 - $bottom_end}]
    set ytop [expr {$yc + $top_end + 0.15 + $ring_w}]

    # units
    set ends [dict create]
    foreach unit $placed {
        lassign $unit u xc w l nf d g s
        set up [expr {$u eq "-" || $u in [dict get $row top]}]
        set cell [ota_layout::cell sg13_lv_$kind w $w l $l nf $nf guard 0 conn_gates 0 \
            topc $up botc [expr {!$up}]]
        # one-sided gate contacts shift the device off the cell origin
        set sign [expr {$up ? 1 : -1}]
        ota_layout::place $cell [ota_layout::instance [expr {$u eq "-" ? "dummy" : $u}]] $xc [expr {$yc + $sign * 0.095}]
        set pitch [expr {$l + 0.38}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$xc + ($k - $nf / 2.0) * $pitch}] [expr {$k % 2 ? $s : $d}]
        }

        # gate bar over the contacts, on Metal2 clear of the strips
        set gy1 [expr {$yc + $sign * ($w / 2.0 + 0.20)}]
        set gy2 [expr {$yc + $sign * ($w / 2.0 + 0.49)}]
        set pad [ota_layout::gate_pad $l]
        set xa [expr {min($xc - $nf * $pitch / 2.0 + $pitch / 2.0 - $pad, $xc - 0.3)}]
        set xb [expr {max($xc + $nf * $pitch / 2.0 - $pitch / 2.0 + $pad, $xc + 0.3)}]
        set shift [expr {min(0.05, $pitch / 2.0 - $pad - 0.21)}]
        set k 0
        set ties {}
        foreach {sx net} $strips {
            if {$net eq $g} {
                if {$k == 0} {
                    lappend ties [expr {$sx + $shift - 0.2}] [expr {$sx + $shift}]
                } elseif {$k == $nf} {
                    lappend ties [expr {$sx - $shift}] [expr {$sx - $shift + 0.2}]
                } else {
                    error "$u: an inner strip cannot be tied to its gate"
                }
            }
            incr k
        }
        foreach {t1 t2} $ties {
            set xa [expr {min($xa, $t1)}]
            set xb [expr {max($xb, $t2)}]
        }
        ota_layout::rect m2 $xa [expr {min($gy1, $gy2)}] $xb [expr {max($gy1, $gy2)}]

        # strips tied to the gate (diodes, dummies): Metal2 beside the pads,
        # shifted outwards so that it keeps 0.21 from them
        set sy [expr {$yc + $sign * ($w / 2.0 - 0.35)}]
        foreach {t1 t2} $ties {
            ota_layout::rect m2 $t1 [expr {min($sy, $gy1)}] $t2 [expr {max($sy, $gy1)}]
        }

        # strips strapped
        foreach {sx net} $strips {
            if {$net eq $g && $net ne $body} continue
            foreach {n y} $sd {
                if {$n eq $net} { ota_layout::square via2 $sx [expr {$yc + $y}] 0.2 }
            }
            ota_layout::extend ends $net $sx
        }

        # gate stub up or down, through every strap of its side to the
        # outermost, so that the two devices of a pair carry equal stubs
        if {$u ne "-"} {
            set table [expr {$up ? $gtop : $gbottom}]
            set y [expr {$yc + [dict get $table $g]}]
            set far [lindex [lsort -real [lmap {n v} $table {expr {$sign * $v}}]] end]
            set y3 [expr {$yc + $sign * ($far + 0.15)}]
            ota_layout::rect m2 [expr {$xc - 0.15}] [expr {min($y3, $gy2)}] [expr {$xc + 0.15}] [expr {max($y3, $gy2)}]
            ota_layout::square via2 $xc $y 0.2
            ota_layout::extend ends g$up:$g $xc
        }
    }

    # the two nets of a pair strapped over the same length
    dict for {key range} $ends {
        if {![regexp {^(.*)p$} $key - stem] || ![dict exists $ends ${stem}n]} continue
        lassign $range x1 x2
        lassign [dict get $ends ${stem}n] x3 x4
        set both [list [expr {min($x1, $x3)}] [expr {max($x2, $x4)}]]
        dict set ends $key $both
        dict set ends ${stem}n $both
    }

    # straps
    foreach {net y} $sd {
        lassign [dict get $ends $net] x1 x2
        ota_layout::strap $net [expr {$yc + $y}] [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [dict get $widths $net]
    }
    foreach {side table} [list 1 $gtop 0 $gbottom] {
        foreach {net y} $table {
            lassign [dict get $ends g$side:$net] x1 x2
            ota_layout::strap $net [expr {$yc + $y}] [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [dict get $widths $net]
        }
    }

    # tap ring
    set left [lindex $placed 0]
    set right [lindex $placed end]
    set x1 [expr {[lindex $left 1] - [lindex $left 4] * ([lindex $left 3] + 0.38) / 2.0 - 0.8 - $ring_w}]
    set x2 [expr {[lindex $right 1] + [lindex $right 4] * ([lindex $right 3] + 0.38) / 2.0 + 0.8 + $ring_w}]
    ota_layout::ring $kind $x1 $y0 $x2 $ytop
    return $ytop
}

# Half the width of the generator's Metal2 pad on a gate contact: the poly
# contact less its surround, and less 0.08 under a via where l >= 0.42; at
# least the via.
proc ota_layout::gate_pad {l} {
    set contact [expr {$l >= 0.42 ? $l - 0.22 : $l - 0.14}]
    return [expr {max($contact, 0.2) / 2.0}]
}

# A strap at y keeps within the Metal2 strips of every unit it serves.
proc ota_layout::straps_fit {placed widths reach} {
    foreach {net y} $placed {
        set half [expr {[dict get $reach $net] / 2.0 - 0.24}]
        if {abs($y) + [dict get $widths $net] / 2.0 > $half} { return 0 }
    }
    return 1
}

# Narrowest fingers first; then nets without a differential partner, which
# go in the middle and so keep the two nets of a pair (outp, outn) apart.
proc ota_layout::by_reach {reach a b} {
    set d [expr {[dict get $reach $a] - [dict get $reach $b]}]
    if {$d < 0} { return -1 }
    if {$d > 0} { return 1 }
    set d [expr {[ota_layout::paired $a [dict keys $reach]] - [ota_layout::paired $b [dict keys $reach]]}]
    if {$d != 0} { return $d }
    return [string compare $a $b]
}

proc ota_layout::paired {net nets} {
    if {[regexp {^(.+)([pn])$} $net - stem side]} {
        return [expr {"$stem[expr {$side eq "p" ? "n" : "p"}]" in $nets}]
    }
    return 0
}

# Straps about y = 0: the first in the middle, then alternately above and below.
proc ota_layout::centre_straps {nets widths} {
    variable strap_gap
    set placed {}
    if {![llength $nets]} { return {} }
    set first [lindex $nets 0]
    set w [dict get $widths $first]
    lappend placed $first 0.0
    set up [expr {$w / 2.0 + $strap_gap}]
    set down [expr {-$up}]
    set i 0
    foreach net [lrange $nets 1 end] {
        set w [dict get $widths $net]
        if {[incr i] % 2} {
            lappend placed $net [expr {$up + $w / 2.0}]
            set up [expr {$up + $w + $strap_gap}]
        } else {
            lappend placed $net [expr {$down - $w / 2.0}]
            set down [expr {$down - $w - $strap_gap}]
        }
    }
    return $placed
}

# Gate straps of one side in order from the devices: with one pair (gpp,
# gpn) and other nets beside it, the first other net goes between the two,
# so that each of the pair has a strap of its own row on one side.
proc ota_layout::between {nets} {
    set pairs {}
    foreach net $nets {
        if {[regexp {^(.+)p$} $net - stem] && "${stem}n" in $nets} { lappend pairs $stem }
    }
    if {[llength $pairs] != 1} { return $nets }
    set stem [lindex $pairs 0]
    set others [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not $nets ${stem}p] ${stem}n]
    if {![llength $others]} { return $nets }
    return [concat ${stem}p [lindex $others 0] ${stem}n [lrange $others 1 end]]
}

# Straps in the diffusion band of a row that holds a pair (outp, outn):
# the first net without a partner in the middle, each further one as two
# straps mirrored about it, and each pair's p net above at the distance of
# its n net below, so the two nets of a pair have like neighbours. A row
# with no pair keeps centre_straps.
proc ota_layout::band_straps {nets widths} {
    variable strap_gap
    set pairs {}
    foreach net $nets {
        if {[regexp {^(.+)p$} $net - stem] && "${stem}n" in $nets} { lappend pairs $net }
    }
    if {![llength $pairs]} {
        return [ota_layout::centre_straps $nets $widths]
    }
    set placed {}
    set at 0.0
    set first 1
    foreach net $nets {
        if {[regexp {^(.+)n$} $net - stem] && "${stem}p" in $pairs} continue
        if {$first && $net ni $pairs} {
            lappend placed $net 0.0
            set at [expr {[dict get $widths $net] / 2.0 + $strap_gap}]
            set first 0
            continue
        }
        if {$first} {
            set at [expr {$strap_gap / 2.0}]
            set first 0
        }
        if {$net in $pairs} {
            set other "[string range $net 0 end-1]n"
        } else {
            set other $net
        }
        set w [expr {max([dict get $widths $net], [dict get $widths $other])}]
        set y [expr {$at + $w / 2.0}]
        lappend placed $net $y $other [expr {-$y}]
        set at [expr {$at + $w + $strap_gap}]
    }
    return $placed
}

proc ota_layout::extend {var net x} {
    upvar $var ends
    if {[dict exists $ends $net]} {
        lassign [dict get $ends $net] x1 x2
        dict set ends $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set ends $net [list $x $x]
    }
}

# ============================================================================
#  Row of rppd segments
# ============================================================================

# Heads of a w 0.5 segment of length l: Metal2 pads at y = +-(l/2 + 0.24).
# Ends of neighbouring segments on one net are joined on Metal2; every other
# end reaches a Metal3 strap above or below the row.
# Segments of a resistor row in order: name, x, length, the nets at the top
# and bottom heads.
proc ota_layout::res_units {name} {
    variable res_pitch
    set row [ota_layout::row $name]
    if {[dict get $row kind] ne "rppd"} {
        error "row $name holds no resistors"
    }
    set units [ota_layout::expand [dict get $row order]]
    ota_layout::check_counts $units 1
    set heads [ota_layout::orient $units]
    set n [llength $units]
    set placed {}
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        lappend placed [list $u [expr {($i - ($n - 1) / 2.0) * $res_pitch}] \
            [dict get [ota_layout::device $u] l] {*}[lindex $heads $i]]
    }
    return $placed
}

proc ota_layout::res_row {name y0} {
    variable res_pitch
    variable ring_w
    variable trunks
    set placed [ota_layout::res_units $name]
    set units [lmap p $placed {lindex $p 0}]
    set heads [lmap p $placed {lrange $p 3 4}]

    set n [llength $units]
    set lmax 0.0
    foreach u $units {
        set lmax [expr {max($lmax, [dict get [ota_layout::device $u] l])}]
    }

    # ends that share a net with their neighbour on the same side
    set joined {}
    for {set i 0} {$i < $n - 1} {incr i} {
        foreach side {0 1} {
            set a [lindex $heads $i $side]
            set b [lindex $heads [expr {$i + 1}] $side]
            set la [dict get [ota_layout::device [lindex $units $i]] l]
            set lb [dict get [ota_layout::device [lindex $units [expr {$i + 1}]]] l]
            if {$a eq $b && $la == $lb} { lappend joined [list $i $side] }
        }
    }

    # one stub for each group of joined ends that must leave the row
    set stubs {}
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach side {0 1} {
            set net [lindex $heads $i $side]
            if {[list [expr {$i - 1}] $side] in $joined} continue
            dict lappend groups $net [list $i $side]
        }
    }
    dict for {net list} $groups {
        set trunked [expr {[lsearch -exact $trunks $net] >= 0}]
        if {$trunked || [llength $list] > 1} {
            lappend stubs {*}[lmap g $list {list {*}$g $net}]
        }
    }

    # straps above (side 0) and below (side 1)
    set top {}
    set bottom {}
    foreach s $stubs {
        lassign $s i side net
        if {$side == 0} {
            if {$net ni $top} { lappend top $net }
        } elseif {$net ni $bottom} {
            lappend bottom $net
        }
    }
    set widths [dict create]
    foreach net [concat $top $bottom] { dict set widths $net [ota_layout::strap_width $net] }

    # the two nets of a pair share a level where their straps do not meet,
    # so the chains' inner nodes see the same strap at the same distance
    set spans [dict create]
    foreach s $stubs {
        lassign $s i side net
        ota_layout::extend spans $side:$net [expr {($i - ($n - 1) / 2.0) * $res_pitch}]
    }
    foreach {tnet tx tw} $trunks {
        foreach side {0 1} {
            if {[dict exists $spans $side:$tnet]} {
                ota_layout::extend spans $side:$tnet [expr {$tx - $tw / 2.0}]
                ota_layout::extend spans $side:$tnet [expr {$tx + $tw / 2.0}]
            }
        }
    }
    set top [ota_layout::levels $top $spans 0]
    set bottom [ota_layout::levels $bottom $spans 1]
    set edge [expr {$lmax / 2.0 + 0.24 + 0.185 + 0.6}]
    lassign [ota_layout::stack_straps $top $widths $edge 1] stop top_end
    lassign [ota_layout::stack_straps $bottom $widths [expr {-$edge}] -1] sbottom bottom_end
    set yc [expr {$y0 + $ring_w + 0.4 - $bottom_end}]
    set ytop [expr {$yc + $top_end + 0.4 + $ring_w}]

    # segments
    set x0 [lindex $placed 0 1]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        set l [dict get [ota_layout::device $u] l]
        set cell [ota_layout::cell rppd w 0.5 l $l bar 0 guard 0]
        ota_layout::place $cell [ota_layout::instance $u] [expr {$x0 + $i * $res_pitch}] $yc
    }

    # joins
    foreach j $joined {
        lassign $j i side
        set l [dict get [ota_layout::device [lindex $units $i]] l]
        set y [expr {$yc + ($side ? -1 : 1) * ($l / 2.0 + 0.24)}]
        set xa [expr {$x0 + $i * $res_pitch}]
        ota_layout::rect m2 [expr {$xa - 0.18}] [expr {$y - 0.15}] [expr {$xa + $res_pitch + 0.18}] [expr {$y + 0.15}]
    }

    # stubs and straps
    set ends [dict create]
    foreach s $stubs {
        lassign $s i side net
        set l [dict get [ota_layout::device [lindex $units $i]] l]
        set sign [expr {$side ? -1 : 1}]
        set yh [expr {$yc + $sign * ($l / 2.0 + 0.24)}]
        set ys [expr {$yc + [dict get [expr {$side ? $sbottom : $stop}] $net]}]
        set y3 [expr {$ys + $sign * 0.15}]
        set x [expr {$x0 + $i * $res_pitch}]
        ota_layout::rect m2 [expr {$x - 0.15}] [expr {min($yh, $y3)}] [expr {$x + 0.15}] [expr {max($yh, $y3)}]
        ota_layout::square via2 $x $ys 0.2
        ota_layout::extend ends $side:$net $x
    }
    foreach {net y} $stop {
        lassign [dict get $ends 0:$net] x1 x2
        ota_layout::strap $net [expr {$yc + $y}] [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [dict get $widths $net]
    }
    foreach {net y} $sbottom {
        lassign [dict get $ends 1:$net] x1 x2
        ota_layout::strap $net [expr {$yc + $y}] [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [dict get $widths $net]
    }

    set half [expr {($n - 1) * $res_pitch / 2.0 + 0.25 + 1.0 + $ring_w}]
    ota_layout::ring rppd [expr {-$half}] $y0 $half $ytop
    return $ytop
}

# Straps of one side of a resistor row as levels: a p net and its n partner
# at one level when their spans keep 1 um apart, every other net alone.
proc ota_layout::levels {nets spans side} {
    set out {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        lappend done $net
        set partner {}
        if {[regexp {^(.+)([pn])$} $net - stem end]} {
            set partner $stem[expr {$end eq "p" ? "n" : "p"}]
        }
        if {$partner in $nets && $partner ni $done} {
            lassign [dict get $spans $side:$net] a b
            lassign [dict get $spans $side:$partner] c d
            if {$b + 1.0 < $c || $d + 1.0 < $a} {
                lappend out [list $net $partner]
                lappend done $partner
                continue
            }
        }
        lappend out [list $net]
    }
    return $out
}

# Nets at the top and bottom head of each segment, so that neighbours on
# one net meet on the same side.
proc ota_layout::orient {units} {
    set heads {}
    set previous {}
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set dev [ota_layout::device [lindex $units $i]]
        set a [dict get $dev a]
        set b [dict get $dev b]
        lassign $previous top bottom
        set next {}
        if {$i + 1 < $n} {
            set following [ota_layout::device [lindex $units [expr {$i + 1}]]]
            set next [list [dict get $following a] [dict get $following b]]
        }

        # a chain runs on from its neighbour; a new one starts with the end
        # it shares with the next segment at the top, so that a chain of
        # even length has both outer ends below, near the transistors
        if {$top eq $b || $bottom eq $a} {
            lappend heads [list $b $a]
        } elseif {$top eq $a || $bottom eq $b} {
            lappend heads [list $a $b]
        } elseif {$b in $next} {
            lappend heads [list $b $a]
        } else {
            lappend heads [list $a $b]
        }
        set previous [lindex $heads end]
    }
    return $heads
}

# ============================================================================
#  MIM columns
# ============================================================================

# Each 25.8 um unit lies on its Metal5 bottom plate (27 um); the plate meets
# its net's trunk through Via4, and the top plate reaches down on TopMetal1
# into the gap below to a TopVia1 landing on its net's trunk.
# Units of the two columns: name, x and y of the unit's centre (the columns'
# lowest plate edge at y0), side, top and bottom nets. Each unit lies on a
# Metal5 bottom plate 1.2 um wider than itself, and the gap above each plate
# holds the landing of the top plate of the unit above.
proc ota_layout::cap_units {y0} {
    variable caps
    variable cmim
    variable cap_gap
    variable cap_axis
    set widest 0.0
    foreach {name side units top bottom} $cmim {
        set widest [expr {max($widest, $side + 1.2)}]
    }
    set count [dict create]
    set placed {}
    foreach {side order} $caps {
        if {$side ni {left right}} {
            error "a cap column is left or right, not \"$side\""
        }
        set xc [expr {($side eq "left" ? -1 : 1) * ($cap_axis + $widest) / 2.0}]
        set y $y0
        foreach u $order {
            set dev [lsearch -exact -inline -index 0 [ota_layout::pairs $cmim 5] $u]
            if {![llength $dev]} { error "unknown capacitor \"$u\"" }
            lassign $dev - side units top bottom
            dict incr count $u
            set plate [expr {$side + 1.2}]
            lappend placed [list $u $xc [expr {$y + $plate / 2.0}] $side $top $bottom]
            set y [expr {$y + $plate + $cap_gap}]
        }
    }
    foreach {name side units top bottom} $cmim {
        set n [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$n != $units} {
            error "$name is placed $n times, needs $units"
        }
    }
    return $placed
}

# Height of the taller column.
proc ota_layout::cap_height {} {
    set top 0.0
    foreach c [ota_layout::cap_units 0.0] {
        lassign $c u xc yc side
        set top [expr {max($top, $yc + ($side + 1.2) / 2.0)}]
    }
    return $top
}

# The bottom plate meets its net's trunk through Via4; the top plate
# reaches down on TopMetal1 into the gap below to a TopVia1 landing on its
# net's trunk.
proc ota_layout::cap_columns {y0} {
    variable cap_gap
    foreach c [ota_layout::cap_units $y0] {
        lassign $c u xc yc side top bottom
        set plate [expr {$side + 1.2}]
        set cell [ota_layout::cell cap_cmim w $side l $side]
        ota_layout::place $cell [ota_layout::instance $u] $xc $yc

        # bottom plate
        set x [ota_layout::trunk_x $bottom $xc [expr {$plate / 2.0 - 0.5}]]
        set w [ota_layout::trunk_w $bottom $x]
        ota_layout::rect via4 [expr {$x - $w / 2.0 + 0.06}] [expr {$yc - 1.0}] [expr {$x + $w / 2.0 - 0.06}] [expr {$yc + 1.0}]
        ota_layout::touch $bottom $yc

        # top plate, the TopMetal1 tab within the generator's TopMetal1
        set x [ota_layout::trunk_x $top $xc [expr {$side / 2.0 - 0.2}] 0.82]
        set yl [expr {$yc - $plate / 2.0 - $cap_gap / 2.0}]
        ota_layout::rect m6 [expr {$x - 0.82}] [expr {$yl - 0.82}] [expr {$x + 0.82}] [expr {$yc - $side / 2.0 + 1.0}]
        ota_layout::rect m5 [expr {$x - 0.6}] [expr {$yl - 0.6}] [expr {$x + 0.6}] [expr {$yl + 0.6}]
        ota_layout::square via5 $x $yl 0.62
        ota_layout::square via4 $x $yl 0.4
        ota_layout::touch $top $yl
    }
}

proc ota_layout::pairs {list size} {
    set out {}
    for {set i 0} {$i < [llength $list]} {incr i $size} {
        lappend out [lrange $list $i [expr {$i + $size - 1}]]
    }
    return $out
}

# The trunk of a net within half of xc, itself (reach "") or a wire of the
# given half width centred on it.
proc ota_layout::trunk_x {net xc half {reach ""}} {
    variable trunks
    foreach {n x w} $trunks {
        set r [expr {$reach eq "" ? $w / 2.0 : $reach}]
        if {$n eq $net && abs($x - $xc) + $r <= $half} {
            return $x
        }
    }
    error "no $net trunk passes under the capacitor at x = $xc"
}

proc ota_layout::trunk_w {net x} {
    variable trunks
    foreach {n tx w} $trunks {
        if {$n eq $net && $tx == $x} { return $w }
    }
    error "no $net trunk at $x"
}

# ============================================================================
#  Trunks, ports, the whole cell
# ============================================================================

# Each trunk runs over every strap and landing of its net, and as far as
# the trunk mirrored to it, so that the two trunks of a pair are equal.
proc ota_layout::draw_trunks {} {
    variable trunks
    variable reach
    variable straps

    # a net strapped in two rows needs a trunk
    set rows [dict create]
    foreach s $straps {
        lassign $s net y width row
        dict lappend rows $net [lrange $row 0 1]
    }
    dict for {net list} $rows {
        if {[llength [lsort -unique $list]] > 1 && [lsearch -exact $trunks $net] < 0} {
            error "$net is strapped in [join [lsort -unique [lmap r $list {lindex $r 1}]] {, }] and has no trunk"
        }
    }
    foreach {net x w} $trunks {
        if {![dict exists $reach $net]} {
            error "the $net trunk reaches nothing"
        }
        set ys [dict get $reach $net]
        foreach {other x2 w2} $trunks {
            if {$x2 == -$x && [dict exists $reach $other]} { lappend ys {*}[dict get $reach $other] }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        ota_layout::rect m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
        foreach s $straps {
            lassign $s n y
            if {$n ne $net} continue
            ota_layout::rect via3 [expr {$x - $w / 2.0 + 0.06}] [expr {$y - 0.1}] [expr {$x + $w / 2.0 - 0.06}] [expr {$y + 0.1}]
        }
    }
}

proc ota_layout::label_ports {} {
    variable ports
    variable trunks
    variable reach
    foreach net $ports {
        set i [lsearch -exact $trunks $net]
        if {$i < 0} { error "port $net has no trunk" }
        set x [lindex $trunks [expr {$i + 1}]]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        box values [ota_layout::snap [expr {$x - 0.1}]]um [ota_layout::snap [expr {$y - 0.1}]]um \
            [ota_layout::snap [expr {$x + 0.1}]]um [ota_layout::snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make
    }
}

proc ota_layout::draw {gds} {
    variable rows
    variable row_gap
    variable well_gap
    variable reach [dict create]
    variable straps {}
    variable used
    cell_layout::forget
    array unset used

    load britia_ota -silent
    box values 0 0 0 0

    # rows, bottom to top; an nwell edge keeps its distance from the next ring
    set y 0.0
    set last {}
    foreach {name kind fingers top order} $rows {
        if {$last ne "" && ($last eq "pmos") != ($kind eq "pmos")} {
            set y [expr {$y + 0.4 + $well_gap}]
        } elseif {$last ne ""} {
            set y [expr {$y + $row_gap}]
        }
        if {$kind eq "rppd"} {
            set y [ota_layout::res_row $name $y]
        } else {
            set y [ota_layout::mos_row $name $y]
        }
        set last $kind
    }

    # MIM columns over the rows, centred on them
    ota_layout::cap_columns [expr {($y - [ota_layout::cap_height]) / 2.0}]

    # trunks and ports
    ota_layout::draw_trunks
    ota_layout::label_ports

    select top cell
    gds write $gds
}

cell_layout::batch britia_ota.tcl OTA_GDS ota_layout::draw
