# ----------------------------------------------------------------------------
# britia_dac.tcl: offset DAC drawn from the kit's device generators
# ----------------------------------------------------------------------------
#
# CELL_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_dac.tcl
#
# Sourced by tclsh (tests/dac_layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval dac_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name target} {
    snap snap  rect rect  square square  cell gencell  place place
} {
    interp alias {} dac_layout::$name {} cell_layout::$target
}
interp alias {} dac_layout::instance {} cell_layout::instance ::dac_layout
interp alias {} dac_layout::touch {} cell_layout::touch ::dac_layout
interp alias {} dac_layout::stub {} cell_layout::stub ::dac_layout
interp alias {} dac_layout::to_strap {} cell_layout::to_strap ::dac_layout
interp alias {} dac_layout::trunk_x {} cell_layout::trunk_x ::dac_layout
interp alias {} dac_layout::draw_trunks {} cell_layout::draw_trunks ::dac_layout

# ============================================================================
#  Devices (spice/britia_dac.spice)
# ============================================================================

# ---- unit array: 9 x 9 slots, bottom row first, a w 0.5 l 10 unit in each
#   A digit is a unit of that bit, D one of the diode's 13, C one of XMC's
#   four, "-" a dummy. Each label is point-symmetric about bit 0's unit in
#   the centre, except that D's thirteenth unit pairs with the lone dummy.
#   A ring of dummies is drawn round the slots.
set dac_layout::array {
    3 4 5 C D 4 5 4 3
    5 D 5 2 5 2 5 D 5
    4 5 3 5 C 5 3 5 4
    5 D 5 4 D 4 5 D 5
    5 4 1 D 0 - 1 4 5
    5 D 5 4 D 4 5 D 5
    4 5 3 5 C 5 3 5 4
    5 D 5 2 5 2 5 D 5
    3 4 5 4 D C 5 4 3
}

# ---- labels: units, instance names (stem and first number), drain, gate
set dac_layout::labels {
    5  32  XU5_  0  s5   vgf
    4  16  XU4_  0  s4   vgf
    3  8   XU3_  0  s3   vgf
    2  4   XU2_  0  s2   vgf
    1  2   XU1_  0  s1   vgf
    0  1   XU0_  0  s0   vgf
    D  13  XMD   1  yd   ibd
    C  4   XMC_  1  xc   ibd
    -  1   -     0  vss  vss
}
set dac_layout::unit {w 0.5 l 10}

# ---- other transistors: total w, l, fingers, drain, gate, source
set dac_layout::mos {
    XMSD   nmos  6.5  0.13  13  ibd    vhi   yd
    XMSR   nmos  2    0.13  4   vhi    vhi   vsr
    XMV    nmos  3    8     1   vsr    vsr   vss
    XMPD   pmos  8    4     2   xc     xc    vdd
    XMPO   pmos  8    4     2   vhi    xc    vdd
    XSP5   nmos  16   0.13  32  ioutp  gp5   s5
    XSN5   nmos  16   0.13  32  ioutn  gn5   s5
    XI1P5  pmos  0.6  0.13  1   gp5    d5    vhi
    XI1N5  nmos  0.3  0.13  1   gp5    d5    vss
    XI2P5  pmos  0.6  0.13  1   gn5    gp5   vhi
    XI2N5  nmos  0.3  0.13  1   gn5    gp5   vss
    XSP4   nmos  8    0.13  16  ioutp  gp4   s4
    XSN4   nmos  8    0.13  16  ioutn  gn4   s4
    XI1P4  pmos  0.6  0.13  1   gp4    d4    vhi
    XI1N4  nmos  0.3  0.13  1   gp4    d4    vss
    XI2P4  pmos  0.6  0.13  1   gn4    gp4   vhi
    XI2N4  nmos  0.3  0.13  1   gn4    gp4   vss
    XSP3   nmos  4    0.13  8   ioutp  gp3   s3
    XSN3   nmos  4    0.13  8   ioutn  gn3   s3
    XI1P3  pmos  0.6  0.13  1   gp3    d3    vhi
    XI1N3  nmos  0.3  0.13  1   gp3    d3    vss
    XI2P3  pmos  0.6  0.13  1   gn3    gp3   vhi
    XI2N3  nmos  0.3  0.13  1   gn3    gp3   vss
    XSP2   nmos  2    0.13  4   ioutp  gp2   s2
    XSN2   nmos  2    0.13  4   ioutn  gn2   s2
    XI1P2  pmos  0.6  0.13  1   gp2    d2    vhi
    XI1N2  nmos  0.3  0.13  1   gp2    d2    vss
    XI2P2  pmos  0.6  0.13  1   gn2    gp2   vhi
    XI2N2  nmos  0.3  0.13  1   gn2    gp2   vss
    XSP1   nmos  1    0.13  2   ioutp  gp1   s1
    XSN1   nmos  1    0.13  2   ioutn  gn1   s1
    XI1P1  pmos  0.6  0.13  1   gp1    d1    vhi
    XI1N1  nmos  0.3  0.13  1   gp1    d1    vss
    XI2P1  pmos  0.6  0.13  1   gn1    gp1   vhi
    XI2N1  nmos  0.3  0.13  1   gn1    gp1   vss
    XSP0   nmos  0.5  0.13  1   ioutp  gp0   s0
    XSN0   nmos  0.5  0.13  1   ioutn  gn0   s0
    XI1P0  pmos  0.6  0.13  1   gp0    d0    vhi
    XI1N0  nmos  0.3  0.13  1   gp0    d0    vss
    XI2P0  pmos  0.6  0.13  1   gn0    gp0   vhi
    XI2N0  nmos  0.3  0.13  1   gn0    gp0   vss
}

# ---- rppd w 0.5, drawn on its side: length, left and right ends
set dac_layout::rppd {
    XRF  77  ibd  vgf
}

# ---- cap_cmim, a column of square units over the rows: side, units, top
#   plate, bottom plate, x of the column
set dac_layout::cmim {
    XCH  25.8   4  vhi  vdd  -24.0
    XCF  22.35  2  vgf  vss   28.0
}

# ============================================================================
#  Placement
# ============================================================================

# ---- rows below the array, bottom to top: kind, ring net, order
#   "-" is a dummy; a device named n times is drawn as n units. The array's
#   eleven rows follow, each an nmos row on vss.
set dac_layout::rows {
    mirror     pmos  vdd  {- XMPD XMPO XMPO XMPD -}
    generator  nmos  vss  {- XMSR XMV -}
    drivers_n  nmos  vss  {- XI1N5 XI2N5 XI1N4 XI2N4 XI1N3 XI2N3
                            XI1N2 XI2N2 XI1N1 XI2N1 XI1N0 XI2N0 -}
    drivers_p  pmos  vhi  {- XI1P5 XI2P5 XI1P4 XI2P4 XI1P3 XI2P3
                            XI1P2 XI2P2 XI1P1 XI2P1 XI1P0 XI2P0 -}
    switches   nmos  vss  {- XSP5 XSN5 XSP4 XSN4 XSP3 XSN3 XSP2 XSN2
                            XSP1 XSN1 XSP0 XSN0 XMSD -}
    filter     rppd  vss  {XRF}
}

# ---- vertical Metal4 trunks, left to right about the axis; vdd and vhi
#   pass under XCH's column, vgf and vss under XCF's
set dac_layout::trunks {
    vdd vhi vsr xc d5 d4 d3 d2 d1 d0 gp5 gp4 gp3 gp2 gp1 gp0
    ioutp s5 s4 s3 s2 s1 s0 ioutn
    gn0 gn1 gn2 gn3 gn4 gn5 yd ibd vgf vss
}

# ---- ports in the subcircuit's order
set dac_layout::ports {vdd vss d5 d4 d3 d2 d1 d0 ioutp ioutn ibd}

# ---- drawing rules (um)
namespace eval dac_layout {
    variable gap          0.75    ;# strip to strip between units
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
}

# ============================================================================
#  Tables (plain Tcl, tested by tests/dac_layout.test)
# ============================================================================

proc dac_layout::lookup {name} {
    variable labels
    foreach {label count stem first drain gate} $labels {
        if {$label eq $name} {
            return [dict create count $count stem $stem first $first d $drain g $gate]
        }
    }
    error "unknown array label \"$name\""
}

# Slots of the array as {label row column}, bottom row first.
proc dac_layout::slots {} {
    variable array
    set n [expr {int(sqrt([llength $array]))}]
    if {$n * $n != [llength $array] || $n % 2 == 0} {
        error "the array needs an odd square of slots, not [llength $array]"
    }
    set out {}
    set i 0
    foreach label $array {
        dac_layout::lookup $label
        lappend out [list $label [expr {$i / $n}] [expr {$i % $n}]]
        incr i
    }
    return $out
}

# Every label placed as often as its units.
proc dac_layout::check_array {} {
    variable labels
    set count [dict create]
    foreach slot [dac_layout::slots] {
        dict incr count [lindex $slot 0]
    }
    foreach {label want stem first drain gate} $labels {
        set n [expr {[dict exists $count $label] ? [dict get $count $label] : 0}]
        if {$n != $want} {
            error "label $label is placed $n times, needs $want"
        }
    }
}

# Mean slot of a label, as {dx dy} from the centre slot in slot pitches.
proc dac_layout::centroid {label} {
    dac_layout::lookup $label
    set slots [dac_layout::slots]
    set mid [expr {(int(sqrt([llength $slots])) - 1) / 2.0}]
    set sx 0.0
    set sy 0.0
    set n 0
    foreach slot $slots {
        lassign $slot l row column
        if {$l ne $label} continue
        set sx [expr {$sx + $column - $mid}]
        set sy [expr {$sy + $row - $mid}]
        incr n
    }
    if {!$n} { error "label $label is not in the array" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# The array's rows as orders of instance names, the dummy ring included.
proc dac_layout::array_rows {} {
    dac_layout::check_array
    set slots [dac_layout::slots]
    set n [expr {int(sqrt([llength $slots]))}]
    set used [dict create]
    set ring [lrepeat [expr {$n + 2}] -]
    set out [list $ring]
    for {set row 0} {$row < $n} {incr row} {
        set order {-}
        foreach slot [lrange $slots [expr {$row * $n}] [expr {$row * $n + $n - 1}]] {
            set info [dac_layout::lookup [lindex $slot 0]]
            set stem [dict get $info stem]
            if {$stem eq "-"} {
                lappend order -
                continue
            }
            if {![dict exists $used $stem]} { dict set used $stem [dict get $info first] }
            lappend order $stem[dict get $used $stem]
            dict incr used $stem
        }
        lappend order -
        lappend out $order
    }
    lappend out $ring
    return $out
}

proc dac_layout::device {name} {
    variable mos
    variable rppd
    variable unit
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    foreach {n l a b} $rppd {
        if {$n eq $name} {
            return [dict create kind rppd w 0.5 l $l nf 1 a $a b $b]
        }
    }
    variable labels
    foreach {label count stem first drain gate} $labels {
        if {$stem ne "-" && [regexp "^${stem}\\d+\$" $name]} {
            return [dict merge $unit [dict create kind nmos nf 1 d $drain g $gate s vss]]
        }
    }
    error "unknown device \"$name\""
}

# Units of a row in order: name, x of the unit's centre, kind, finger
# width, l, fingers, the nets at its strips (left to right) and its gate.
# A device named n times has nf / n fingers a unit. A dummy copies the
# finger of its nearest device, or the array's unit in a row of dummies,
# and ties every terminal to the ring net.
proc dac_layout::row_units {kind ring order} {
    variable gap
    if {$kind ni {nmos pmos rppd}} {
        error "a row is nmos, pmos or rppd, not \"$kind\""
    }
    set count [dict create]
    foreach u $order {
        if {$u ne "-"} { dict incr count $u }
    }
    set sizes {}
    set n [llength $order]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $order $i]
        if {$u eq "-"} {
            set near {}
            for {set d 1} {$d < $n && $near eq ""} {incr d} {
                foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                    set v [lindex $order $j]
                    if {$near eq "" && $v ne "" && $v ne "-"} { set near $v }
                }
            }
            # a row of dummies alone is the array's ring
            variable unit
            set dev [expr {$near eq "" ? [dict merge $unit {nf 1}] : [dac_layout::device $near]}]
            set fw [expr {double([dict get $dev w]) / [dict get $dev nf]}]
            lappend sizes [list - $kind $fw [dict get $dev l] 1 [list $ring $ring] $ring]
            continue
        }
        set dev [dac_layout::device $u]
        if {[dict get $dev kind] ne $kind} {
            error "$u is [dict get $dev kind], in a $kind row"
        }
        if {$kind eq "rppd"} {
            lappend sizes [list $u rppd 0.5 [dict get $dev l] 1 [list [dict get $dev a] [dict get $dev b]] {}]
            continue
        }
        set nf [dict get $dev nf]
        set copies [dict get $count $u]
        if {$nf % $copies} {
            error "$u: $nf fingers do not split into $copies units"
        }
        set nf [expr {$nf / $copies}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [dict get $dev [expr {$k % 2 ? "s" : "d"}]]
        }
        lappend sizes [list $u $kind [expr {double([dict get $dev w]) / [dict get $dev nf]}] \
            [dict get $dev l] $nf $strips [dict get $dev g]]
    }

    # centred on the axis, strip spans a gap apart
    set width [expr {-$gap}]
    foreach size $sizes {
        set width [expr {$width + [dac_layout::span $size] + $gap}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach size $sizes {
        set s [dac_layout::span $size]
        lappend placed [linsert $size 1 [expr {$x + $s / 2.0}]]
        set x [expr {$x + $s + $gap}]
    }
    return $placed
}

# Width from the first strip (or resistor head) to the last.
proc dac_layout::span {size} {
    lassign $size name kind w l nf
    if {$kind eq "rppd"} {
        return [expr {$l + 0.48}]
    }
    return [expr {$nf * ($l + 0.38)}]
}

# Terminals reached from below, as {x net}: a transistor's strips at
# x = (k - nf/2)(l + 0.38), even ones the drain; a resistor's two heads.
proc dac_layout::strips {unit} {
    lassign $unit name x kind w l nf nets
    if {$kind eq "rppd"} {
        set h [expr {$l / 2.0 + 0.24}]
        return [list [expr {$x - $h}] [lindex $nets 0] [expr {$x + $h}] [lindex $nets 1]]
    }
    set out {}
    set k 0
    foreach net $nets {
        lappend out [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] $net
        incr k
    }
    return $out
}

# Nets strapped below a row (strips off the ring, then the ring's own tie)
# and above it (gates off the ring).
proc dac_layout::row_nets {placed ring} {
    set below {}
    set above {}
    foreach unit $placed {
        foreach {x net} [dac_layout::strips $unit] {
            if {$net ne $ring && $net ni $below} { lappend below $net }
        }
        set gate [lindex $unit 7]
        if {$gate ne "" && $gate ne $ring && $gate ni $above} { lappend above $gate }
    }
    lappend below $ring
    return [list $below $above]
}

# Height of a row from its lower ring edge to its upper one: the ring, the
# Via1 band under the diffusion, the diffusion, the gate contacts, the ring.
proc dac_layout::row_height {wmax} {
    variable ring_w
    return [expr {2 * $ring_w + $wmax + 1.405}]
}

# Every row, bottom to top, as a dict: name, kind, ring, units, below,
# above, wmax, y0 (lower ring edge), yc (diffusion centre), ytop, and the
# straps' y by net (straps_below, straps_above). A channel holds the gate
# straps of the row below it and the strip straps of the row above. The
# array's rows share one pitch, the largest any of them needs, so that its
# slots are evenly spaced.
proc dac_layout::plan {} {
    variable rows
    variable ring_w
    variable strap_w
    variable strap_gap
    variable row_gap
    variable well_gap
    set all $rows
    set k 0
    foreach order [dac_layout::array_rows] {
        lappend all array_$k nmos vss $order
        incr k
    }

    set planned {}
    foreach {name kind ring order} $all {
        set placed [dac_layout::row_units $kind $ring $order]
        lassign [dac_layout::row_nets $placed $ring] below above
        set wmax 0.0
        foreach unit $placed {
            set wmax [expr {max($wmax, [lindex $unit 3])}]
        }
        lappend planned [dict create name $name kind $kind ring $ring units $placed \
            below $below above $above wmax $wmax]
    }

    set pitch [expr {$strap_w + $strap_gap}]
    set first [expr {$strap_gap + $strap_w / 2.0}]
    set array_pitch 0.0
    foreach previous [lrange $planned 0 end-1] row [lrange $planned 1 end] {
        if {[string match array_* [dict get $previous name]]} {
            set channel [expr {$row_gap + ([llength [dict get $previous above]] + [llength [dict get $row below]]) * $pitch}]
            set array_pitch [expr {max($array_pitch, [dac_layout::row_height [dict get $previous wmax]] + $channel)}]
        }
    }

    set out {}
    set previous {}
    foreach row $planned {
        set nb [llength [dict get $row below]]
        if {$previous eq ""} {
            set y0 [expr {$row_gap + $nb * $pitch}]
        } elseif {[string match array_* [dict get $previous name]]} {
            set y0 [expr {[dict get $previous y0] + $array_pitch}]
        } else {
            set ytop [dict get $previous ytop]
            set y0 [expr {$ytop + $row_gap + ([llength [dict get $previous above]] + $nb) * $pitch}]
            set a [dict get $previous kind]
            set b [dict get $row kind]
            if {$a eq "pmos" && $b eq "pmos" && [dict get $previous ring] ne [dict get $row ring]} {
                set y0 [expr {max($y0, $ytop + 0.8 + 2 * $well_gap)}]
            } elseif {"pmos" in [list $a $b]} {
                set y0 [expr {max($y0, $ytop + 0.4 + $well_gap)}]
            }
        }
        set wmax [dict get $row wmax]
        set yc [expr {$y0 + $ring_w + 0.805 + $wmax / 2.0}]
        set ytop [expr {$y0 + [dac_layout::row_height $wmax]}]
        set sb {}
        set i 0
        foreach net [dict get $row below] {
            lappend sb $net [expr {$y0 - $first - $i * $pitch}]
            incr i
        }
        set sa {}
        set i 0
        foreach net [dict get $row above] {
            lappend sa $net [expr {$ytop + $first + $i * $pitch}]
            incr i
        }
        dict set row y0 $y0
        dict set row yc $yc
        dict set row ytop $ytop
        dict set row straps_below $sb
        dict set row straps_above $sa
        lappend out $row
        set previous $row
    }
    return $out
}

# x and y of every array unit of a label, from the plan.
proc dac_layout::positions {label} {
    set stem [dict get [dac_layout::lookup $label] stem]
    if {$stem eq "-"} { error "dummies have no positions" }
    set found {}
    foreach row [dac_layout::plan] {
        if {![string match array_* [dict get $row name]]} continue
        foreach unit [dict get $row units] {
            if {[regexp "^${stem}\\d+\$" [lindex $unit 0]]} {
                lappend found [list [lindex $unit 1] [dict get $row yc]]
            }
        }
    }
    return $found
}

# ============================================================================
#  Drawing (Magic)
# ============================================================================

# ---- tap ring
proc dac_layout::ring {kind x1 y1 x2 y2} {
    variable ring_w
    if {$kind eq "pmos"} {
        lassign {nsd nsc} diff cont
    } else {
        lassign {psd psc} diff cont
    }
    set w $ring_w
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    set c [expr {($w - 0.16) / 2.0}]
    foreach side $sides {
        lassign $side a b c2 d
        dac_layout::rect $diff {*}$side
        dac_layout::rect m1 {*}$side
        dac_layout::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$c2 - $c}] [expr {$d - $c}]
    }
    if {$kind eq "pmos"} {
        dac_layout::rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# Geometry of a generator unit, placed with its diffusion centred at yc:
# strips at the x of dac_layout::strips, Metal1 on the diffusion only (no
# source or drain vias), gate contacts above with the generator's Metal2
# bar from yc + w/2 + 0.075 to yc + w/2 + 0.365. Every strip reaches down:
# on Metal1 to the ring's lower side when it is on the ring net, otherwise
# through Via1 at yv and a Metal2 stub to its strap. The gate's stub goes
# up to its strap, or to the ring's upper side when it is on the ring net.
# A resistor lies on its side; its heads' Metal2 reaches down likewise.
proc dac_layout::draw_row {row} {
    variable ring_w
    variable ring_space
    set kind [dict get $row kind]
    set ring [dict get $row ring]
    set y0 [dict get $row y0]
    set yc [dict get $row yc]
    set ytop [dict get $row ytop]
    set wmax [dict get $row wmax]
    set below [dict get $row straps_below]
    set above [dict get $row straps_above]
    set yv [expr {$yc - $wmax / 2.0 - 0.445}]

    foreach unit [dict get $row units] {
        lassign $unit u xc ukind w l nf nets gate
        if {$ukind eq "rppd"} {
            set cell [dac_layout::cell rppd w 0.5 l $l bar 0 guard 0]
            getcell $cell 90 child 0 0 parent [dac_layout::snap $xc]um [dac_layout::snap $yc]um
            identify [dac_layout::instance $u]
            foreach {x net} [dac_layout::strips $unit] {
                dac_layout::to_strap $net $x $yc [dict get $below $net] below
            }
            continue
        }
        set cell [dac_layout::cell sg13_lv_$kind w $w l $l nf $nf guard 0 \
            conn_gates [expr {$nf > 1}] topc 1 botc 0 viasrc 0 viadrn 0]
        dac_layout::place $cell [dac_layout::instance [expr {$u eq "-" ? "dummy" : $u}]] $xc [expr {$yc + 0.095}]

        foreach {x net} [dac_layout::strips $unit] {
            if {$net eq $ring} {
                dac_layout::rect m1 [expr {$x - 0.13}] [expr {$y0 + $ring_w / 2.0}] [expr {$x + 0.13}] $yc
            } else {
                dac_layout::rect m1 [expr {$x - 0.13}] [expr {$yv - 0.16}] [expr {$x + 0.13}] $yc
                dac_layout::square via1 $x $yv 0.2
                dac_layout::to_strap $net $x [expr {$yv + 0.16}] [dict get $below $net] below
            }
        }

        # on a gate contact: an even count of fingers has a strip at xc
        set xg [expr {$xc + ($nf % 2 ? 0.0 : ($l + 0.38) / 2.0)}]
        set bar [expr {$yc + $w / 2.0 + 0.15}]
        if {$gate eq $ring} {
            set y [expr {$ytop - $ring_w / 2.0}]
            dac_layout::stub $xg $bar [expr {$y + 0.16}]
            dac_layout::square via1 $xg $y 0.2
        } else {
            dac_layout::to_strap $gate $xg $bar [dict get $above $gate] above
        }
    }

    # ring, tied at its lower corners to the ring net's strap
    set first [lindex [dict get $row units] 0]
    set last [lindex [dict get $row units] end]
    set reach [expr {$kind eq "rppd" ? 0.37 : 0.15}]
    set x1 [expr {[lindex $first 1] - [dac_layout::span [lreplace $first 1 1]] / 2.0 - $reach - $ring_space - $ring_w}]
    set x2 [expr {[lindex $last 1] + [dac_layout::span [lreplace $last 1 1]] / 2.0 + $reach + $ring_space + $ring_w}]
    dac_layout::ring $kind $x1 $y0 $x2 $ytop
    foreach x [list [expr {$x1 + $ring_w / 2.0}] [expr {$x2 - $ring_w / 2.0}]] {
        set y [expr {$y0 + $ring_w / 2.0}]
        dac_layout::square via1 $x $y 0.2
        dac_layout::to_strap $ring $x [expr {$y + 0.16}] [dict get $below $ring] below
    }
}

# Metal3 straps over their stubs, stretched to the net's trunk.
proc dac_layout::draw_straps {} {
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
            set xt [dac_layout::trunk_x $net]
            set x1 [expr {min($x1, $xt - $trunk_w / 2.0)}]
            set x2 [expr {max($x2, $xt + $trunk_w / 2.0)}]
            dac_layout::rect via3 [expr {$xt - $trunk_w / 2.0 + 0.06}] [expr {$y - 0.1}] \
                [expr {$xt + $trunk_w / 2.0 - 0.06}] [expr {$y + 0.1}]
            dac_layout::touch $net $y
        }
        dac_layout::rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        dict incr count $net
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $trunks} {
            error "$net is strapped $n times and has no trunk"
        }
    }
}

# ---- MIM columns over the rows, centred on yc: each unit's bottom plate
#   meets its trunk through Via4; its top plate reaches down on TopMetal1
#   into the gap below the plate to a TopVia1 landing on its trunk
proc dac_layout::draw_caps {yc} {
    variable cmim
    variable cap_gap
    foreach {name side units top bottom xc} $cmim {
        set plate [expr {$side + 1.2}]
        foreach {net reach} [list $bottom [expr {$plate / 2.0 - 0.5}] $top [expr {$side / 2.0 - 1.0}]] {
            if {abs([dac_layout::trunk_x $net] - $xc) > $reach} {
                error "the $net trunk does not pass under $name"
            }
        }
        set height [expr {$units * ($plate + $cap_gap) - $cap_gap}]
        for {set i 0} {$i < $units} {incr i} {
            set y [expr {$yc - $height / 2.0 + $i * ($plate + $cap_gap) + $plate / 2.0}]
            dac_layout::place [dac_layout::cell cap_cmim w $side l $side] [dac_layout::instance $name] $xc $y

            set x [dac_layout::trunk_x $bottom]
            dac_layout::rect via4 [expr {$x - 0.19}] [expr {$y - 1.0}] [expr {$x + 0.19}] [expr {$y + 1.0}]
            dac_layout::touch $bottom $y

            set x [dac_layout::trunk_x $top]
            set yl [expr {$y - $plate / 2.0 - $cap_gap / 2.0}]
            dac_layout::rect m6 [expr {$x - 0.82}] [expr {$yl - 0.82}] [expr {$x + 0.82}] [expr {$y - $side / 2.0 + 1.0}]
            dac_layout::rect m5 [expr {$x - 0.6}] [expr {$yl - 0.6}] [expr {$x + 0.6}] [expr {$yl + 0.6}]
            dac_layout::square via5 $x $yl 0.62
            dac_layout::square via4 $x $yl 0.4
            dac_layout::touch $top $yl
        }
    }
}

proc dac_layout::label_ports {} {
    variable ports
    variable reach
    foreach net $ports {
        set x [dac_layout::trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        box values [dac_layout::snap [expr {$x - 0.1}]]um [dac_layout::snap [expr {$y - 0.1}]]um \
            [dac_layout::snap [expr {$x + 0.1}]]um [dac_layout::snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make
    }
}

proc dac_layout::draw {gds} {
    variable reach [dict create]
    variable ends [dict create]
    variable used
    cell_layout::forget
    array unset used

    load britia_dac -silent
    box values 0 0 0 0

    set plan [dac_layout::plan]
    foreach row $plan {
        dac_layout::draw_row $row
    }
    dac_layout::draw_straps
    dac_layout::draw_caps [expr {[dict get [lindex $plan end] ytop] / 2.0}]
    dac_layout::draw_trunks
    dac_layout::label_ports

    select top cell
    gds write $gds
}

cell_layout::batch britia_dac.tcl CELL_GDS dac_layout::draw
