# ----------------------------------------------------------------------------
# britia_comp.tcl: StrongARM comparator drawn from the kit's device generators
# ----------------------------------------------------------------------------
#
# CELL_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_comp.tcl
#
# Sourced by tclsh (tests/comp_layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval comp_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name target} {
    snap snap  rect rect  square square  stack stack  cell gencell  place place
    abba abba
} {
    interp alias {} comp_layout::$name {} cell_layout::$target
}

# ============================================================================
#  Devices (spice/britia_comp.spice)
# ============================================================================

# ---- transistors: total w, l, fingers, drain, gate, source
set comp_layout::mos {
    XM0   nmos  1    2     2  tail  clkc  vss
    XM1   nmos  12   1     6  xa    inp   tail
    XM2   nmos  12   1     6  xb    inn   tail
    XM3   nmos  2    1.5   1  sn    rn    xa
    XM4   nmos  2    1.5   1  rn    sn    xb
    XM5   pmos  2    0.5   1  sn    rn    vdd
    XM6   pmos  2    0.5   1  rn    sn    vdd
    XM7   pmos  1    0.13  1  sn    clkc  vdd
    XM8   pmos  1    0.13  1  rn    clkc  vdd
    XM9   pmos  1    0.13  1  xa    clkc  vdd
    XM10  pmos  1    0.13  1  xb    clkc  vdd
    XM11  pmos  0.6  0.26  1  sp    sn    vdd
    XM12  nmos  1    0.13  1  sp    sn    vss
    XM13  pmos  0.6  0.26  1  rp    rn    vdd
    XM14  nmos  1    0.13  1  rp    rn    vss
    XM15  pmos  0.6  0.13  1  sb    sp    vdd
    XM16  nmos  0.6  0.26  1  sb    sp    vss
    XM17  pmos  0.6  0.13  1  rb    rp    vdd
    XM18  nmos  0.6  0.26  1  rb    rp    vss
    XM19  pmos  0.6  0.13  1  q     sb    vdd
    XM20  pmos  0.6  0.13  1  q     qb    vdd
    XM21  nmos  0.6  0.13  1  q     sb    n1
    XM22  nmos  0.6  0.13  1  n1    qb    vss
    XM23  pmos  0.6  0.13  1  qb    rb    vdd
    XM24  pmos  0.6  0.13  1  qb    q     vdd
    XM25  nmos  0.6  0.13  1  qb    rb    n2
    XM26  nmos  0.6  0.13  1  n2    q     vss
}

# ============================================================================
#  Placement
# ============================================================================

# ---- rows, bottom to top: kind, order, gate tracks, source/drain tracks
#   Every unit is one finger. "-" is a dummy of its nearest device's size;
#   {abba A B n} is n units of each in ABBA order. The sn half sits left of
#   the axis and the rn half mirrors it. Tracks are listed from the devices
#   outwards; nets in one track lie side by side, a left net beside its
#   mirror image. =NET is a shield of a supply across the whole channel,
#   which also takes that net's contacts when it is its first track: the two
#   nets of a pair that cross the axis (sn and rn, inp and inn) or share it
#   (xa and xb in the input pair) lie between like neighbours.
set comp_layout::rows {
    pair     nmos  {- {abba XM1 XM2 6} -}
                   {=vss inp inn =vss}
                   {=vss xa tail xb =vss}
    latch_n  nmos  {- XM3 XM0 XM0 XM4 -}
                   {=vss sn clkc rn =vss}
                   {{sn rn} {xa xb} tail vss}
    latch_p  pmos  {- XM9 XM7 XM5 XM6 XM8 XM10 -}
                   {=vdd sn clkc rn =vdd}
                   {{xa xb} {sn rn} vdd}
    logic_p  pmos  {- XM20 XM19 XM15 XM11 XM13 XM17 XM23 XM24 -}
                   {{sn rn} {sp rp} =vdd q {sb rb} qb =vdd}
                   {{sp rp} {sb rb} {q qb} vdd}
    logic_n  nmos  {- XM22 XM21 XM16 XM12 XM14 XM18 XM25 XM26 -}
                   {{sn rn} {sp rp} =vss q {sb rb} qb =vss}
                   {{sp rp} {sb rb} {q qb} {n1 n2} vss}
}

# ---- matched halves, mirrored about the axis
set comp_layout::mirrored {
    {XM3 XM4} {XM5 XM6} {XM7 XM8} {XM9 XM10} {XM11 XM13} {XM12 XM14}
    {XM15 XM17} {XM16 XM18} {XM19 XM23} {XM20 XM24} {XM21 XM25} {XM22 XM26}
}

# ---- nets of the two halves, in pairs
set comp_layout::partners {sn rn xa xb inp inn sp rp sb rb q qb n1 n2}

# ---- vertical Metal4 trunks: net, x (um), width
#   the sn half's nets left of the axis, the rn half's mirrored; vss again
#   over the input pair's dummies
set comp_layout::trunks {
    clkc    0.0   0.5
    tail   -1.2   0.5   tail   1.2  0.5
    vss    -2.6   1.2   vss    2.6  1.2
    vdd    -4.2   1.2   vdd    4.2  1.2
    sn     -5.6   0.5   rn     5.6  0.5
    xa     -6.8   0.5   xb     6.8  0.5
    inp    -8.0   0.5   inn    8.0  0.5
    sp     -9.2   0.5   rp     9.2  0.5
    sb    -10.4   0.5   rb    10.4  0.5
    q     -11.6   0.5   qb    11.6  0.5
    vss   -13.8   1.2   vss   13.8  1.2
}

# ---- ports in the subcircuit's order
set comp_layout::ports {vdd vss inp inn clkc q qb}

# ---- drawing rules (um)
namespace eval comp_layout {
    variable unit_gap   0.75    ;# unit to unit, strip centre span to span
    variable track_w    0.3     ;# Metal3 track
    variable power_w    0.6     ;# Metal3 track of vdd or vss
    variable track_gap  0.25
    variable track_keep 0.3     ;# nets side by side in one track
    variable ring_w     0.3     ;# tap diffusion
    variable ring_keep  0.45    ;# tap ring to the nearest track
    variable row_gap    0.6
    variable well_gap   1.2     ;# nwell edge to the next NMOS ring
}

# ============================================================================
#  Tables and orders (plain Tcl, tested by tests/comp_layout.test)
# ============================================================================

proc comp_layout::device {name} {
    variable mos
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    error "unknown device \"$name\""
}

proc comp_layout::row {name} {
    variable rows
    foreach {n kind order gates sd} $rows {
        if {$n eq $name} {
            return [dict create kind $kind order $order gates $gates sd $sd]
        }
    }
    error "unknown row \"$name\""
}

proc comp_layout::expand {order} {
    set units {}
    foreach item $order {
        if {[lindex $item 0] eq "abba"} {
            lappend units {*}[comp_layout::abba {*}[lrange $item 1 end]]
        } elseif {[llength $item] == 1} {
            lappend units $item
        } else {
            error "unknown placement \"$item\""
        }
    }
    return $units
}

# Units of a row in order: name, x, finger width, l, and the nets of the
# left strip, gate and right strip. Counted from the axis outwards, the
# first unit on each side has its source towards the axis and the next
# ones alternate, so neighbours face drain to drain and source to source (in
# the input pair every xa strip faces an xb strip) and the two halves
# mirror. A unit on the axis has its drain on the left. A dummy copies its
# nearest device and sits on the row's body net.
proc comp_layout::row_units {name} {
    variable unit_gap
    set row [comp_layout::row $name]
    set kind [dict get $row kind]
    set units [comp_layout::expand [dict get $row order]]
    set body [expr {$kind eq "pmos" ? "vdd" : "vss"}]

    set count [dict create]
    foreach u $units {
        if {$u ne "-"} { dict incr count $u }
    }
    dict for {u n} $count {
        set dev [comp_layout::device $u]
        if {[dict get $dev kind] ne $kind} {
            error "$u is [dict get $dev kind], in a $kind row"
        }
        if {$n != [dict get $dev nf]} {
            error "$u is placed $n times, needs [dict get $dev nf]"
        }
    }

    set sizes {}
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        set near $u
        for {set d 1} {$near eq "-" && $d < $n} {incr d} {
            foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                set v [lindex $units $j]
                if {$near eq "-" && $v ne "" && $v ne "-"} { set near $v }
            }
        }
        if {$near eq "-"} { error "row $name holds only dummies" }
        set dev [comp_layout::device $near]
        lappend sizes [expr {double([dict get $dev w]) / [dict get $dev nf]}] [dict get $dev l]
    }

    set width [expr {-$unit_gap}]
    foreach {w l} $sizes {
        set width [expr {$width + $l + 0.38 + $unit_gap}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach u $units {w l} $sizes {
        set span [expr {$l + 0.38}]
        set xc [comp_layout::snap [expr {$x + $span / 2.0}]]
        if {$u eq "-"} {
            lassign [list $body $body $body] d g s
        } else {
            set dev [comp_layout::device $u]
            lassign [list [dict get $dev d] [dict get $dev g] [dict get $dev s]] d g s
        }
        lappend placed [list $u $xc $w $l $d $g $s]
        set x [expr {$x + $span + $unit_gap}]
    }

    # orientation, counted from the axis outwards on each side
    set half [expr {$n / 2}]
    for {set i 0} {$i < $n} {incr i} {
        set k [expr {$i < $half ? $half - 1 - $i : $i - ($n - $half)}]
        set outer [expr {$k % 2 == 0}]
        if {$i >= $n - $half} { set outer [expr {!$outer}] }
        if {!$outer} {
            lassign [lindex $placed $i] u xc w l d g s
            lset placed $i [list $u $xc $w $l $s $g $d]
        }
    }
    return $placed
}

# x of every unit of a device, over all rows.
proc comp_layout::positions {name} {
    variable rows
    comp_layout::device $name
    set xs {}
    foreach {row kind order gates sd} $rows {
        foreach unit [comp_layout::row_units $row] {
            if {[lindex $unit 0] eq $name} { lappend xs [lindex $unit 1] }
        }
    }
    if {![llength $xs]} { error "$name is not placed" }
    return $xs
}

proc comp_layout::centroid {name} {
    set xs [comp_layout::positions $name]
    return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
}

# ---- tracks -----------------------------------------------------------------

# Where each net of a row meets its gate or source/drain track: a dict of
# net to x, at the gate contacts or at the strips.
proc comp_layout::contacts {name side} {
    set points [dict create]
    foreach unit [comp_layout::row_units $name] {
        lassign $unit u xc w l left g right
        if {$side eq "gates"} {
            dict lappend points $g $xc
        } elseif {$side eq "sd"} {
            set half [expr {($l + 0.38) / 2.0}]
            dict lappend points $left [expr {$xc - $half}]
            dict lappend points $right [expr {$xc + $half}]
        } else {
            error "a track side is gates or sd, not \"$side\""
        }
    }
    return $points
}

# Pieces of a net's track: each contact runs to the nearest trunk of its net
# (a net with no trunk joins its contacts), and a net with contacts on both
# sides of the axis runs across it, which joins two mirrored trunks.
proc comp_layout::pieces {net xs} {
    variable trunks
    set reach {}
    foreach {n x w} $trunks {
        if {$n eq $net} { lappend reach $x $w }
    }
    set spans {}
    foreach x $xs {
        lappend spans [list [expr {$x - 0.15}] [expr {$x + 0.15}]]
        if {![llength $reach]} continue
        set near {}
        foreach {tx tw} $reach {
            lappend near [expr {abs($tx - $x)}]
        }
        set nearest [tcl::mathfunc::min {*}$near]
        foreach {tx tw} $reach d $near {
            if {$d > $nearest + 1e-6} continue
            lappend spans [list [expr {min($x - 0.15, $tx - $tw / 2.0)}] [expr {max($x + 0.15, $tx + $tw / 2.0)}]]
        }
    }
    if {![llength $reach] || ([tcl::mathfunc::min {*}$xs] < 0 && [tcl::mathfunc::max {*}$xs] > 0)} {
        set spans [list [list [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]] \
            [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]]]
    }
    return [comp_layout::merge $spans]
}

# Spans {a b} that overlap, merged.
proc comp_layout::merge {spans} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc comp_layout::track_width {net} {
    variable track_w
    variable power_w
    return [expr {$net in {vdd vss} ? $power_w : $track_w}]
}

# The tracks of one side of a row, in order from the devices: each a list of
# pieces, a net and its span. A net of a pair spans its partner's mirror
# image too, so the two carry equal tracks whichever their contacts. Every
# net that the side needs has a track, and nets in one track keep apart.
proc comp_layout::tracks {name side} {
    variable track_keep
    variable partners
    set row [comp_layout::row $name]
    set points [comp_layout::contacts $name $side]

    set own [dict create]
    dict for {net xs} $points {
        dict set own $net [comp_layout::pieces $net $xs]
    }
    set spans $own
    dict for {net list} $own {
        set i [lsearch -exact $partners $net]
        if {$i < 0} continue
        set partner [lindex $partners [expr {$i ^ 1}]]
        if {![dict exists $own $partner]} continue
        foreach span [dict get $own $partner] {
            lappend list [list [expr {-[lindex $span 1]}] [expr {-[lindex $span 0]}]]
        }
        dict set spans $net [comp_layout::merge $list]
    }

    # a shield covers every piece of its side
    set ends {}
    dict for {net list} $spans {
        lappend ends {*}[concat {*}$list]
    }
    set extent [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]

    set listed {}
    set out {}
    foreach track [dict get $row $side] {
        set pieces {}
        foreach entry $track {
            set net [string trimleft $entry =]
            if {![dict exists $points $net]} { error "row $name: $net has a $side track and no contact" }
            if {$entry ne $net} {
                if {[llength $track] > 1} { error "row $name: the $net shield shares a $side track" }
                lappend pieces [list $net {*}$extent]
                lappend listed $net
                continue
            }
            if {$net in $listed} { error "row $name: $net has two $side tracks" }
            lappend listed $net
            foreach piece [dict get $spans $net] {
                foreach other $pieces {
                    lassign $other n a b
                    if {[lindex $piece 0] < $b + $track_keep && $a < [lindex $piece 1] + $track_keep} {
                        error "row $name: $net and $n overlap in one $side track"
                    }
                }
                lappend pieces [list $net {*}$piece]
            }
        }
        lappend out $pieces
    }
    foreach net [dict keys $points] {
        if {$net ni $listed} { error "row $name: $net has no $side track" }
    }
    return $out
}

# ============================================================================
#  Drawing (Magic)
# ============================================================================

proc comp_layout::instance {name} {
    variable used
    return ${name}_[incr used($name)]
}

# Where a trunk must reach: its net and x, and the y of a via or ring tie.
proc comp_layout::touch {net x y} {
    variable reach
    dict lappend reach [list $net $x] $y
}

# Tracks stacked from edge outwards (direction 1 up, -1 down): a list of
# track centre y and width, and where the stack ends.
proc comp_layout::stack_tracks {tracks edge direction} {
    variable track_gap
    set at $edge
    set placed {}
    foreach pieces $tracks {
        set w 0.0
        foreach piece $pieces {
            set w [expr {max($w, [comp_layout::track_width [lindex $piece 0]])}]
        }
        lappend placed [expr {$at + $direction * $w / 2.0}] $w
        set at [expr {$at + $direction * ($w + $track_gap)}]
    }
    return [list $placed [expr {$at - $direction * $track_gap}]]
}

# One row: units, their gate stubs and strips down to the tracks, the
# tracks, and the tap ring tied to its body trunks. Returns the ring's top.
# A generator unit of finger w and length l has its strips at
# xc -+ (l + 0.38) / 2 and, contacted on top only, its diffusion 0.095 below
# the cell's origin and its gate pad up to w / 2 + 0.365 over the diffusion.
proc comp_layout::mos_row {name y0} {
    variable ring_w
    variable ring_keep
    variable trunks
    variable tracks
    set row [comp_layout::row $name]
    set kind [dict get $row kind]
    set body [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set placed [comp_layout::row_units $name]
    set wmax 0.0
    foreach unit $placed {
        set wmax [expr {max($wmax, [lindex $unit 2])}]
    }

    lassign [comp_layout::stack_tracks [comp_layout::tracks $name gates] [expr {$wmax / 2.0 + 0.6}] 1] gates top
    lassign [comp_layout::stack_tracks [comp_layout::tracks $name sd] [expr {-$wmax / 2.0 - 0.35}] -1] sd bottom
    set yc [expr {$y0 + $ring_w + $ring_keep - $bottom}]
    set ytop [expr {$yc + $top + $ring_keep + $ring_w}]

    # y of each net's track on each side
    set at [dict create]
    foreach side {gates sd} table [list $gates $sd] {
        foreach pieces [comp_layout::tracks $name $side] {y w} $table {
            foreach piece $pieces {
                if {![dict exists $at $side:[lindex $piece 0]]} {
                    dict set at $side:[lindex $piece 0] [expr {$yc + $y}]
                }
            }
        }
    }

    # Every stub and strip runs to the outermost track of its side, so that
    # the nets of a matched pair carry equal Metal2 whichever track is theirs.
    set gate_end [expr {$yc + [lindex $gates end-1] + 0.15}]
    set sd_end [expr {$yc + [lindex $sd end-1] - 0.15}]
    foreach unit $placed {
        lassign $unit u xc w l left g right
        set cell [comp_layout::cell sg13_lv_$kind w $w l $l nf 1 guard 0 topc 1 botc 0]
        comp_layout::place $cell [comp_layout::instance [expr {$u eq "-" ? "dummy" : $u}]] $xc [expr {$yc + 0.095}]

        # gate stub from the pad up
        comp_layout::rect m2 [expr {$xc - 0.1}] [expr {$yc + $w / 2.0 + 0.2}] [expr {$xc + 0.1}] $gate_end
        comp_layout::square via2 $xc [dict get $at gates:$g] 0.2

        # strips down
        set half [expr {($l + 0.38) / 2.0}]
        foreach x [list [expr {$xc - $half}] [expr {$xc + $half}]] net [list $left $right] {
            comp_layout::rect m2 [expr {$x - 0.1}] $sd_end [expr {$x + 0.1}] $yc
            comp_layout::square via2 $x [dict get $at sd:$net] 0.2
        }
    }

    # tracks, and a via to each trunk that a piece covers
    foreach side {gates sd} table [list $gates $sd] {
        foreach pieces [comp_layout::tracks $name $side] {dy w} $table {
            set y [expr {$yc + $dy}]
            foreach piece $pieces {
                lassign $piece net a b
                set h [expr {[comp_layout::track_width $net] / 2.0}]
                comp_layout::rect m3 $a [expr {$y - $h}] $b [expr {$y + $h}]
                foreach {n x tw} $trunks {
                    if {$n ne $net || $x < $a || $x > $b} continue
                    comp_layout::rect via3 [expr {$x - $tw / 2.0 + 0.06}] [expr {$y - 0.1}] [expr {$x + $tw / 2.0 - 0.06}] [expr {$y + 0.1}]
                    comp_layout::touch $net $x $y
                }
            }
        }
    }

    # tap ring, tied to every body trunk that crosses it
    set first [lindex $placed 0]
    set last [lindex $placed end]
    set x1 [expr {[lindex $first 1] - ([lindex $first 3] + 0.38) / 2.0 - 0.8 - $ring_w}]
    set x2 [expr {[lindex $last 1] + ([lindex $last 3] + 0.38) / 2.0 + 0.8 + $ring_w}]
    cell_layout::tap_ring $kind $x1 $y0 $x2 $ytop $ring_w
    set tied 0
    foreach {n x tw} $trunks {
        if {$n ne $body || $x - $tw / 2.0 < $x1 + $ring_w || $x + $tw / 2.0 > $x2 - $ring_w} continue
        foreach y [list [expr {$y0 + $ring_w / 2.0}] [expr {$ytop - $ring_w / 2.0}]] {
            comp_layout::stack $x $y 1 3 $tw
            comp_layout::touch $n $x $y
        }
        incr tied
    }
    if {!$tied} { error "no $body trunk crosses the ring of row $name" }
    return $ytop
}

# ---- trunks and ports -------------------------------------------------------

# Each trunk runs over the tracks and ring ties of its net, and as far as
# the trunk mirrored to it, so that a matched pair's trunks are equal. A
# trunk that serves no track of its own is an error, as are two trunks of
# different nets that would overlap.
proc comp_layout::draw_trunks {} {
    variable trunks
    variable reach
    variable spans {}
    foreach {net x w} $trunks {
        if {![dict exists $reach [list $net $x]]} { error "the $net trunk at $x reaches nothing" }
    }
    foreach {net x w} $trunks {
        set ys [dict get $reach [list $net $x]]
        foreach {n2 x2 w2} $trunks {
            if {$x2 == -$x} { lappend ys {*}[dict get $reach [list $n2 $x2]] }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        foreach span $spans {
            lassign $span n a b c d
            if {$n ne $net && $x - $w / 2.0 < $b + 0.3 && $a < $x + $w / 2.0 + 0.3 && $y1 < $d && $c < $y2} {
                error "the $net and $n trunks overlap"
            }
        }
        lappend spans [list $net [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}] $y1 $y2]
        comp_layout::rect m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    }
}

proc comp_layout::label_ports {} {
    variable ports
    variable trunks
    variable reach
    foreach net $ports {
        set i [lsearch -exact $trunks $net]
        if {$i < 0} { error "port $net has no trunk" }
        set x [lindex $trunks [expr {$i + 1}]]
        set y [tcl::mathfunc::max {*}[dict get $reach [list $net $x]]]
        box values [comp_layout::snap [expr {$x - 0.1}]]um [comp_layout::snap [expr {$y - 0.1}]]um \
            [comp_layout::snap [expr {$x + 0.1}]]um [comp_layout::snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make
    }
}

proc comp_layout::draw {gds} {
    variable rows
    variable row_gap
    variable well_gap
    variable reach [dict create]
    variable used
    cell_layout::forget
    array unset used

    load britia_comp -silent
    box values 0 0 0 0

    set y 0.0
    set last {}
    foreach {name kind order gates sd} $rows {
        if {$last ne "" && ($last eq "pmos") != ($kind eq "pmos")} {
            set y [expr {$y + 0.4 + $well_gap}]
        } elseif {$last ne ""} {
            set y [expr {$y + $row_gap}]
        }
        set y [comp_layout::mos_row $name $y]
        set last $kind
    }

    comp_layout::draw_trunks
    comp_layout::label_ports

    select top cell
    gds write $gds
}

cell_layout::batch britia_comp.tcl CELL_GDS comp_layout::draw
