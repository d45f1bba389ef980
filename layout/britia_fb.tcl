# ----------------------------------------------------------------------------
# britia_fb.tcl: feedback network drawn from the kit's device generators
# ----------------------------------------------------------------------------
#
# CELL_GDS=OUT.gds magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/britia_fb.tcl
#
# Sourced by tclsh (tests/fb_layout.test) it defines the tables and the
# placement procedures and draws nothing.

namespace eval fb_layout {}
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name target} {
    snap snap  rect rect  square square  stack stack  cell gencell  place place
} {
    interp alias {} fb_layout::$name {} cell_layout::$target
}

# ============================================================================
#  Devices (spice/britia_fb.spice)
# ============================================================================

# ---- transistors: total w, l, fingers, drain, gate, source
set fb_layout::mos {
    XI2N   nmos  0.5  0.13  1   en2   bw1   vss
    XI2P   pmos  1    0.13  1   en2   bw1   vdd
    XB2N   nmos  0.5  0.13  1   en2b  en2   vss
    XB2P   pmos  1    0.13  1   en2b  en2   vdd
    XO4N1  nmos  0.5  0.13  1   en4   bw1   vss
    XO4N0  nmos  0.5  0.13  1   en4   bw0   vss
    XO4P1  pmos  2    0.13  1   o4m   bw1   vdd
    XO4P0  pmos  2    0.13  1   en4   bw0   o4m
    XB4N   nmos  0.5  0.13  1   en4b  en4   vss
    XB4P   pmos  1    0.13  1   en4b  en4   vdd
    XS2PN  nmos  20   0.13  4   inp   en2   x2p
    XS2PP  pmos  80   0.13  16  inp   en2b  x2p
    XS4PN  nmos  40   0.13  8   inp   en4   x4p
    XS4PP  pmos  160  0.13  32  inp   en4b  x4p
    XH2PN  nmos  1    0.13  1   x2p   en2b  outp
    XH2PP  pmos  1    0.13  1   x2p   en2   outp
    XH4PN  nmos  1    0.13  1   x4p   en4b  outp
    XH4PP  pmos  1    0.13  1   x4p   en4   outp
    XS2NN  nmos  20   0.13  4   inn   en2   x2n
    XS2NP  pmos  80   0.13  16  inn   en2b  x2n
    XS4NN  nmos  40   0.13  8   inn   en4   x4n
    XS4NP  pmos  160  0.13  32  inn   en4b  x4n
    XH2NN  nmos  1    0.13  1   x2n   en2b  outn
    XH2NP  pmos  1    0.13  1   x2n   en2   outn
    XH4NN  nmos  1    0.13  1   x4n   en4b  outn
    XH4NP  pmos  1    0.13  1   x4n   en4   outn
}

# ---- rppd, drawn on its side: w, l, left head, right head
set fb_layout::rppd {
    XRFP  2  15.2  outp  inp
    XRFN  2  15.2  inn   outn
}

# ---- cap_cmim banks: array label, units a side, top plate and bottom
#   plate of each side
set fb_layout::banks {
    1  9   {outp inp}  {outn inn}
    2  8   {outp x2p}  {outn x2n}
    4  17  {outp x4p}  {outn x4n}
}

# Unit sides (um). C2's and C4's units are the target network's 12.6 um,
# which also sets the pitch. C1's units alone centre the drawn cell: they
# are made smaller by the switches' off coupling and the wiring that the
# 40 MHz mode's Cf gains (the generator draws to 10 nm).
set fb_layout::cap_side 12.6
set fb_layout::c1_side  12.42

# ============================================================================
#  Placement
# ============================================================================

# ---- capacitor array, top row first: bank and side of each unit, "--" an
#   empty slot
#   Columns alternate P N N P, so the sides share one centroid. A column
#   pair holds one bank in a row, its P and N units side by side. Where
#   the pair is P N the N unit sits one column right of its P unit, where
#   it is N P one column left, so a bank with as many units in either kind
#   of pair has one centroid on both sides. C1 and C4 have odd counts (9
#   and 17 a side): the bottom row crosses them between the two central
#   pairs, two columns apart, which the rest of each bank balances. A
#   column holds at most two banks, the smaller below, so that few plates
#   lie over another net's bus. C4, whose switch sets the 10 MHz mode's
#   margin, takes the central columns.
set fb_layout::array {
    2P 2N -- -- 4P 4N 4N 4P -- -- 2N 2P
    2P 2N 1N 1P 4P 4N 4N 4P 4P 4N 2N 2P
    2P 2N 1N 1P 4P 4N 4N 4P 4P 4N 2N 2P
    2P 2N 1N 1P 4P 4N 4N 4P 4P 4N 2N 2P
    1P 1N 4N 4P 4P 4N 4N 4P 4P 4N 1N 1P
    1P 1N 4N 4P 1P 4N 1N 4P 1P 1N 1N 1P
}
set fb_layout::columns 12

# ---- device rows, bottom to top: islands of kind, ring net and units
#   The P half lies left of the axis and the N half mirrors it. Each switch
#   sits below the capacitors' collectors with its NMOS and PMOS side by side
#   across the well edge; the hold gates beside them, Rf outermost. The
#   mode decoder lies two rows below, away from the summing nodes.
set fb_layout::rows {
    decoder_n  {{nmos vss {XI2N XB2N XO4N1 XO4N0 XB4N}}}
    decoder_p  {{pmos vdd {XI2P XB2P XO4P1 XO4P0 XB4P}}}
    switches   {{rppd vss {XRFP}}
                {pmos vdd {XH2PP XH4PP XS2PP XS4PP}}
                {nmos vss {XS4PN XS2PN XH4PN XH2PN XH2NN XH4NN XS2NN XS4NN}}
                {pmos vdd {XS4NP XS2NP XH4NP XH2NP}}
                {rppd vss {XRFN}}}
}

# ---- matched halves, mirrored about the axis
set fb_layout::mirrored {
    {XRFP XRFN} {XS2PN XS2NN} {XS2PP XS2NP} {XS4PN XS4NN} {XS4PP XS4NP}
    {XH2PN XH2NN} {XH2PP XH2NP} {XH4PN XH4NN} {XH4PP XH4NP}
}

# ---- Metal3 tracks below each row, bottom to top: nets side by side in a
#   track, and which row reaches the track (below, above or both)
#   The collectors' order was chosen by extraction: with N before P in the
#   lower pairs and P before N in x4's, each side's summing node sees the
#   same coupling to its own output and switch nodes within about 0.13 %
#   of the mode's Cf, where the plain P N order left the N side 8 fF
#   heavier. Twins keep pair_gap, which cuts their cross coupling.
set fb_layout::channels {
    decoder_n  {
        vss         above
        en4         above
        en2         above
        bw0         above
        bw1         above
    }
    decoder_p  {
        en2         below
        en2b        below
        en4         below
        en4b        below
        en4         above
        en2         above
        bw0         above
        bw1         above
    }
    switches  {
        o4m         below
        en2         below
        en2b        below
        en4         below
        en4b        below
        vdd         both
        en2         above
        en2b        above
        en4         above
        en4b        above
        vss         above
    }
    collectors  {
        {outp outn} below
        x2n         below
        x2p         below
        inn         below
        inp         below
        x4p         below
        x4n         below
    }
}

# ---- Metal3 track widths by net (um); the rest take track_w
set fb_layout::widths {
    vdd 0.6  vss 0.6  outp 1.5  outn 1.5  x4p 3.0  x4n 3.0  inp 3.0  inn 3.0
    x2p 2.0  x2n 2.0
}

# ---- vertical Metal4 trunks of the decoder: net, x (um)
set fb_layout::trunks {
    bw1   -7.0   en2   -8.2   en2b  -9.4   vss  -10.6
    bw0    7.0   en4    8.2   en4b   9.4   vss   10.6
}

# ---- series resistance of the drawn wiring
#   The extraction holds capacitance only. By the kit's sheet figures (Metal1
#   0.11, Metal2 to Metal5 0.088, TopMetal1 0.018 Ohm/sq; 9 Ohm a via up to
#   Via4) the wiring adds about 3.5 Ohm in series with the 4 pF branch's
#   switch (its drain buses and risers 1.5, source vias, collector and
#   column buses 2) and about 6 Ohm with the 2 pF branch's, whose units
#   sit at the array's outer columns (collector 2.5 of it). Against the
#   switches' 207 and 416 Ohm at slow_cold (runs/fbsweep.md) that is under 2 %.

# ---- ports in the subcircuit's order, and the named inner nets
set fb_layout::ports {vdd vss inp inn outp outn bw1 bw0}
set fb_layout::named {x2p x2n x4p x4n en2 en2b en4 en4b}

# ---- drawing rules (um)
namespace eval fb_layout {
    variable gap          0.75    ;# strip to strip between units
    variable switch_gap   1.8     ;# beside a switch, whose risers lie there
    variable bus_rise     0.8     ;# a switch's drain bus to its source vias
    variable riser_w      0.6     ;# Metal2 up from a switch's drain bus
    variable ring_w       0.3     ;# tap diffusion of an island
    variable ring_space   0.6     ;# outer fingers' diffusion to the ring
    variable guard_w      0.6     ;# the guard ring round the cell
    variable island_gap   0.8     ;# ring to ring in a row
    variable well_gap     1.2     ;# nwell edge to the next ptap
    variable track_w      0.3
    variable track_gap    0.3
    variable ring_keep    0.4     ;# ring to the nearest track
    variable stub_w       0.3     ;# Metal2
    variable trunk_w      0.5
    variable cap_gap      1.0     ;# bottom plate to bottom plate
    variable bus_w        2.5     ;# Metal3 under a column
    variable bus_pitch    5.0     ;# buses side by side under a column
    variable collector_gap 1.0    ;# keeps the collectors' couplings small
    variable pair_gap     4.0     ;# a P collector to its N twin
    variable top_w        6.0     ;# TopMetal1 strap over a column
    variable out_w        4.0     ;# TopMetal1 bus of an output
    variable out_keep     1.2     ;# output bus to the plates
    variable margin       2.0     ;# cell content to the guard ring
}

# ============================================================================
#  Tables (plain Tcl, tested by tests/fb_layout.test)
# ============================================================================

proc fb_layout::device {name} {
    variable mos
    variable rppd
    foreach {n kind w l nf d g s} $mos {
        if {$n eq $name} {
            return [dict create kind $kind w $w l $l nf $nf d $d g $g s $s]
        }
    }
    foreach {n w l a b} $rppd {
        if {$n eq $name} {
            return [dict create kind rppd w $w l $l nf 1 a $a b $b]
        }
    }
    error "unknown device \"$name\""
}

# ---- capacitor array --------------------------------------------------------

proc fb_layout::bank {label} {
    variable banks
    if {![regexp {^([0-9]+)([PN])$} $label -> number side]} {
        error "an array label is a bank and a side, not \"$label\""
    }
    foreach {n units p n_side} $banks {
        if {$n eq $number} {
            lassign [expr {$side eq "P" ? $p : $n_side}] top bottom
            return [dict create bank $n side $side units $units top $top bottom $bottom]
        }
    }
    error "unknown bank in \"$label\""
}

# Slots as {label row column}, row 0 at the bottom.
proc fb_layout::slots {} {
    variable array
    variable columns
    set n [llength $array]
    if {$n % $columns} {
        error "the array's $n labels do not fill rows of $columns"
    }
    set rows [expr {$n / $columns}]
    set out {}
    set i 0
    foreach label $array {
        if {$label eq "--"} { incr i; continue }
        fb_layout::bank $label
        lappend out [list $label [expr {$rows - 1 - $i / $columns}] [expr {$i % $columns}]]
        incr i
    }
    return $out
}

# Every bank placed as often as its units on each side, and every column
# of one side.
proc fb_layout::check_array {} {
    variable banks
    set count [dict create]
    set sides [dict create]
    foreach slot [fb_layout::slots] {
        lassign $slot label row column
        dict incr count $label
        set side [string index $label end]
        if {[dict exists $sides $column] && [dict get $sides $column] ne $side} {
            error "column $column holds both sides"
        }
        dict set sides $column $side
    }
    foreach {n units p nn} $banks {
        foreach side {P N} {
            set have [expr {[dict exists $count $n$side] ? [dict get $count $n$side] : 0}]
            if {$have != $units} {
                error "bank $n$side is placed $have times, needs $units"
            }
        }
    }
}

# Mean slot of a label as {column row}.
proc fb_layout::centroid {label} {
    fb_layout::bank $label
    set sx 0.0
    set sy 0.0
    set n 0
    foreach slot [fb_layout::slots] {
        lassign $slot l row column
        if {$l ne $label} continue
        set sx [expr {$sx + $column}]
        set sy [expr {$sy + $row}]
        incr n
    }
    if {!$n} { error "label $label is not in the array" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# Bottom-plate nets of each column, bank order.
proc fb_layout::column_nets {column} {
    set nets {}
    foreach slot [lsort -index 0 [fb_layout::slots]] {
        lassign $slot label row c
        if {$c != $column} continue
        set net [dict get [fb_layout::bank $label] bottom]
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

proc fb_layout::pitch {} {
    variable cap_side
    variable cap_gap
    return [expr {$cap_side + 1.2 + $cap_gap}]
}

proc fb_layout::unit_side {bank} {
    variable cap_side
    variable c1_side
    variable banks
    if {$bank ni [lmap {n u p nn} $banks {set n}]} { error "unknown bank \"$bank\"" }
    return [expr {$bank eq "1" ? $c1_side : $cap_side}]
}

proc fb_layout::column_x {column} {
    variable columns
    return [expr {($column - ($columns - 1) / 2.0) * [fb_layout::pitch]}]
}

# x of a column's Metal4 bus of a net.
proc fb_layout::bus_x {column net} {
    variable bus_pitch
    set nets [fb_layout::column_nets $column]
    set i [lsearch -exact $nets $net]
    if {$i < 0} { error "column $column holds no $net unit" }
    return [expr {[fb_layout::column_x $column] + ($i - ([llength $nets] - 1) / 2.0) * $bus_pitch}]
}

# ---- rows -------------------------------------------------------------------

proc fb_layout::row {name} {
    variable rows
    foreach {n islands} $rows {
        if {$n eq $name} { return $islands }
    }
    error "unknown row \"$name\""
}

# Width of a unit from its first strip (or resistor head) to its last.
proc fb_layout::span {dev} {
    if {[dict get $dev kind] eq "rppd"} {
        return [expr {[dict get $dev l] + 0.48}]
    }
    return [expr {[dict get $dev nf] * ([dict get $dev l] + 0.38)}]
}

# How far a unit's own layers reach past its outer strips.
proc fb_layout::reach {kind} {
    return [expr {$kind eq "rppd" ? 0.37 : 0.15}]
}

# Units of a row, left to right: name, x, and the nets of its strips from
# left to right (a resistor's two heads), and its gate. Islands and units
# are centred on the axis. A unit right of the axis with one finger takes
# its strips in mirror order, so that the two halves mirror net for net.
# Also the rings: kind, net, x1, x2.
proc fb_layout::plan_row {name} {
    variable gap
    variable ring_w
    variable ring_space
    variable island_gap
    variable well_gap
    set islands {}
    foreach island [fb_layout::row $name] {
        lassign $island kind ring order
        if {$kind ni {nmos pmos rppd}} {
            error "an island is nmos, pmos or rppd, not \"$kind\""
        }
        set devs {}
        set width 0.0
        set previous {}
        foreach u $order {
            set dev [fb_layout::device $u]
            if {[dict get $dev kind] ne $kind} {
                error "$u is [dict get $dev kind], in a $kind island"
            }
            lappend devs $u $dev
            if {$previous ne ""} {
                set width [expr {$width + [fb_layout::unit_gap $previous $dev]}]
            }
            set width [expr {$width + [fb_layout::span $dev]}]
            set previous $dev
        }
        set width [expr {$width + 2 * ([fb_layout::reach $kind] + $ring_space + $ring_w)}]
        lappend islands [list $kind $ring $devs $width]
    }

    set total 0.0
    set previous {}
    foreach island $islands {
        lassign $island kind ring devs width
        if {$previous ne ""} {
            set total [expr {$total + [fb_layout::island_space $previous $kind]}]
        }
        set total [expr {$total + $width}]
        set previous $kind
    }

    set x [expr {-$total / 2.0}]
    set units {}
    set rings {}
    set previous {}
    foreach island $islands {
        lassign $island kind ring devs width
        if {$previous ne ""} {
            set x [expr {$x + [fb_layout::island_space $previous $kind]}]
        }
        lappend rings [list $kind $ring $x [expr {$x + $width}]]
        set at [expr {$x + $ring_w + $ring_space + [fb_layout::reach $kind]}]
        set before {}
        foreach {u dev} $devs {
            if {$before ne ""} {
                set at [expr {$at + [fb_layout::unit_gap $before $dev]}]
            }
            set before $dev
            set s [fb_layout::span $dev]
            set xc [fb_layout::snap [expr {$at + $s / 2.0}]]
            if {$kind eq "rppd"} {
                set nets [list [dict get $dev a] [dict get $dev b]]
                set g {}
            } else {
                set nets {}
                set nf [dict get $dev nf]
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend nets [dict get $dev [expr {$k % 2 ? "s" : "d"}]]
                }
                if {$xc > 0 && $nf % 2} { set nets [lreverse $nets] }
                set g [dict get $dev g]
            }
            lappend units [list $u $xc $kind $nets $g]
            set at [expr {$at + $s}]
        }
        set x [expr {$x + $width}]
        set previous $kind
    }
    return [list $units $rings]
}

# A switch (more than one finger) keeps switch_gap to its neighbours.
proc fb_layout::unit_gap {a b} {
    variable gap
    variable switch_gap
    if {[dict get $a nf] > 1 || [dict get $b nf] > 1} { return $switch_gap }
    return $gap
}

proc fb_layout::island_space {a b} {
    variable island_gap
    variable well_gap
    if {$a eq "pmos" || $b eq "pmos"} {
        return [expr {max($island_gap, 0.4 + $well_gap)}]
    }
    return $island_gap
}

# x of every strip or head of a unit, with its net.
proc fb_layout::strips {unit} {
    lassign $unit u xc kind nets
    set dev [fb_layout::device $u]
    if {$kind eq "rppd"} {
        set h [expr {[dict get $dev l] / 2.0 + 0.24}]
        return [list [expr {$xc - $h}] [lindex $nets 0] [expr {$xc + $h}] [lindex $nets 1]]
    }
    set nf [dict get $dev nf]
    set p [expr {[dict get $dev l] + 0.38}]
    set out {}
    set k 0
    foreach net $nets {
        lappend out [expr {$xc + ($k - $nf / 2.0) * $p}] $net
        incr k
    }
    return $out
}

# x of a unit's gate stub: on a gate contact, and mirrored right of the axis.
proc fb_layout::gate_x {unit} {
    lassign $unit u xc kind
    set dev [fb_layout::device $u]
    if {[dict get $dev nf] % 2} { return $xc }
    set half [expr {([dict get $dev l] + 0.38) / 2.0}]
    return [expr {$xc > 0 ? $xc - $half : $xc + $half}]
}

# x of every unit of a device.
proc fb_layout::position {name} {
    variable rows
    fb_layout::device $name
    foreach {row islands} $rows {
        foreach unit [lindex [fb_layout::plan_row $row] 0] {
            if {[lindex $unit 0] eq $name} { return [lindex $unit 1] }
        }
    }
    error "$name is not placed"
}

# Every device of the schematic placed exactly once.
proc fb_layout::check_rows {} {
    variable rows
    variable mos
    variable rppd
    set placed [dict create]
    foreach {row islands} $rows {
        foreach unit [lindex [fb_layout::plan_row $row] 0] {
            dict incr placed [lindex $unit 0]
        }
    }
    set names [concat [lmap {n k w l nf d g s} $mos {set n}] [lmap {n w l a b} $rppd {set n}]]
    foreach name $names {
        set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$count != 1} { error "$name is placed $count times" }
    }
}

# ---- tracks -----------------------------------------------------------------

proc fb_layout::channel {name} {
    variable channels
    foreach {n tracks} $channels {
        if {$n eq $name} { return $tracks }
    }
    error "unknown channel \"$name\""
}

proc fb_layout::track_width {net} {
    variable widths
    variable track_w
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : $track_w}]
}

# The track of a net in a channel that a row reaches from one side (below
# or above): its index. A net with no such track is an error.
proc fb_layout::track_of {channel net from} {
    set i 0
    foreach {nets serves} [fb_layout::channel $channel] {
        if {$net in $nets && ($serves eq $from || $serves eq "both")} { return $i }
        incr i
    }
    error "channel $channel has no $net track reached from $from"
}


# ============================================================================
#  Drawing (Magic)
# ============================================================================

proc fb_layout::instance {name} {
    variable used
    return ${name}_[incr used($name)]
}

# A Metal2 stub from y to a track, with its Via2 column, and the track's
# extent noted.
proc fb_layout::to_track {channel index net x y {width {}}} {
    variable ends
    variable track_y
    variable stub_w
    if {$width eq ""} { set width $stub_w }
    lassign [dict get $track_y $channel $index] yt w
    set h [expr {$w / 2.0}]
    set a [expr {$width / 2.0}]
    set yend [expr {$y < $yt ? $yt + $h : $yt - $h}]
    fb_layout::rect m2 [expr {$x - $a}] [expr {min($y, $yend)}] [expr {$x + $a}] [expr {max($y, $yend)}]
    fb_layout::rect via2 [expr {$x - $a + 0.05}] [expr {$yt - max($h - 0.1, 0.1)}] \
        [expr {$x + $a - 0.05}] [expr {$yt + max($h - 0.1, 0.1)}]
    dict lappend ends [list $channel $index $net] [expr {$x - $a}] [expr {$x + $a}]
}

# y and width of every track of a channel whose lowest track edge is at y;
# returns where the last track ends.
proc fb_layout::place_tracks {channel y} {
    variable track_y
    variable track_gap
    variable collector_gap
    variable pair_gap
    set gap [expr {$channel eq "collectors" ? $collector_gap : $track_gap}]
    set i 0
    set previous {}
    foreach {nets serves} [fb_layout::channel $channel] {
        set w 0.0
        foreach net $nets { set w [expr {max($w, [fb_layout::track_width $net])}] }
        if {[lsort [concat $previous $nets]] in {{inn inp} {x4n x4p} {x2n x2p}}} {
            set y [expr {$y + $pair_gap - $gap}]
        }
        dict set track_y $channel $i [list [expr {$y + $w / 2.0}] $w]
        set y [expr {$y + $w + $gap}]
        set previous $nets
        incr i
    }
    return [expr {$y - $gap}]
}

# Heights of a row whose ring starts at y0: the diffusion's lower edge, the
# strips' Via1, the ring's top, and the widest finger.
proc fb_layout::row_heights {name y0} {
    variable ring_w
    set wmax 0.0
    foreach unit [lindex [fb_layout::plan_row $name] 0] {
        set dev [fb_layout::device [lindex $unit 0]]
        set wmax [expr {max($wmax, double([dict get $dev w]) / [dict get $dev nf])}]
    }
    variable bus_rise
    set ydb [expr {$y0 + $ring_w + 0.6}]
    set yv [expr {$ydb + $wmax + 0.445}]
    set yb [expr {$yv + $bus_rise}]
    return [list $ydb $yv [expr {$yb + 0.46 + $ring_w}] $wmax $yb]
}

# One row between the channel below it (named after the row) and the one
# above: units with gate contacts below and strips reached from above, gate
# stubs down, strip stubs up, rings tied to their net's track. A strip on
# its ring's net runs on Metal1 up to the ring. Returns the row's top.
proc fb_layout::draw_row {name y0 above} {
    variable ring_w
    lassign [fb_layout::plan_row $name] units rings
    variable riser_w
    lassign [fb_layout::row_heights $name $y0] ydb yv ytop wmax yb

    foreach unit $units {
        lassign $unit u xc kind nets g
        set dev [fb_layout::device $u]
        set ring {}
        foreach r $rings {
            lassign $r rk rnet x1 x2
            if {$xc > $x1 && $xc < $x2} { set ring $rnet }
        }
        if {$kind eq "rppd"} {
            set yc [expr {$ydb + $wmax / 2.0}]
            set cell [fb_layout::cell rppd w [dict get $dev w] l [dict get $dev l] bar 0 guard 0]
            getcell $cell 90 child 0 0 parent [fb_layout::snap $xc]um [fb_layout::snap $yc]um
            identify [fb_layout::instance $u]
            foreach {x net} [fb_layout::strips $unit] {
                fb_layout::to_track $above [fb_layout::track_of $above $net below] $net $x $yc
            }
            continue
        }
        set nf [dict get $dev nf]
        set w [expr {double([dict get $dev w]) / $nf}]
        set l [dict get $dev l]
        set yc [expr {$ydb + $w / 2.0}]
        set cell [fb_layout::cell sg13_lv_$kind w $w l $l nf $nf guard 0 \
            conn_gates [expr {$nf > 1}] topc 0 botc 1 viasrc 0 viadrn 0 diffcov [expr {$nf > 1 ? 40 : 100}]]
        fb_layout::place $cell [fb_layout::instance $u] $xc [expr {$yc - 0.095}]

        # A switch's drain strips (the summing node) end in a Metal2 bus
        # over the device, which rises at both ends to its track; its source
        # strips run on Metal1 past that bus and straight up. Alternate
        # strips then never run side by side above the device.
        set strips [fb_layout::strips $unit]
        set drain [expr {$nf > 1 ? [dict get $dev d] : ""}]
        foreach {x net} $strips {
            if {$net eq $ring} {
                fb_layout::rect m1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$ytop - $ring_w / 2.0}]
            } elseif {$net eq $drain} {
                fb_layout::rect m1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$yv + 0.16}]
                fb_layout::square via1 $x $yv 0.2
            } else {
                set y [expr {$drain eq "" ? $yv : $yb}]
                fb_layout::rect m1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$y + 0.16}]
                fb_layout::square via1 $x $y 0.2
                fb_layout::to_track $above [fb_layout::track_of $above $net below] $net $x [expr {$y - 0.16}]
            }
        }
        if {$drain ne ""} {
            set index [fb_layout::track_of $above $drain below]
            set xa [expr {[lindex $strips 0] - 0.3 - $riser_w / 2.0}]
            set xz [expr {[lindex $strips end-1] + 0.3 + $riser_w / 2.0}]
            fb_layout::rect m2 [expr {$xa - $riser_w / 2.0}] [expr {$yv - 0.2}] [expr {$xz + $riser_w / 2.0}] [expr {$yv + 0.2}]
            foreach x [list $xa $xz] {
                fb_layout::to_track $above $index $drain $x [expr {$yv - 0.2}] $riser_w
            }
        }
        set xg [fb_layout::gate_x $unit]
        fb_layout::to_track $name [fb_layout::track_of $name $g above] $g $xg [expr {$yc - $w / 2.0 - 0.2}]
    }

    # rings, each tied at two corners to its net's track below, or above
    foreach r $rings {
        lassign $r kind net x1 x2
        cell_layout::tap_ring [expr {$kind eq "pmos" ? "pmos" : "nmos"}] $x1 $y0 $x2 $ytop $ring_w
        if {![catch {fb_layout::track_of $name $net above} index]} {
            set channel $name
            set y [expr {$y0 + $ring_w / 2.0}]
        } else {
            set channel $above
            set index [fb_layout::track_of $above $net below]
            set y [expr {$ytop - $ring_w / 2.0}]
        }
        set start [expr {$y + ($channel eq $name ? 0.15 : -0.15)}]
        foreach x [list [expr {$x1 + $ring_w / 2.0}] [expr {$x2 - $ring_w / 2.0}]] {
            fb_layout::square via1 $x $y 0.2
            fb_layout::to_track $channel $index $net $x $start
        }
    }
    return $ytop
}

# Metal3 tracks over their stubs, stretched to the net's trunks, with a Via3
# at each trunk; the ends given (column buses, output stacks) are added.
proc fb_layout::draw_tracks {} {
    variable ends
    variable track_y
    variable trunks
    variable trunk_w
    variable reach
    dict for {key xs} $ends {
        lassign $key channel index net
        lassign [dict get $track_y $channel $index] y w
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach {n xt} $trunks {
            if {$n ne $net} continue
            set x1 [expr {min($x1, $xt - $trunk_w / 2.0)}]
            set x2 [expr {max($x2, $xt + $trunk_w / 2.0)}]
            fb_layout::rect via3 [expr {$xt - $trunk_w / 2.0 + 0.06}] [expr {$y - 0.1}] \
                [expr {$xt + $trunk_w / 2.0 - 0.06}] [expr {$y + 0.1}]
            dict lappend reach [list $net $xt] $y
        }
        fb_layout::rect m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    }
}

proc fb_layout::draw_trunks {} {
    variable trunks
    variable trunk_w
    variable reach
    foreach {net x} $trunks {
        if {![dict exists $reach [list $net $x]]} { error "the $net trunk at $x reaches nothing" }
        set ys [dict get $reach [list $net $x]]
        if {[llength $ys] < 2} { error "the $net trunk at $x joins nothing" }
        fb_layout::rect m4 [expr {$x - $trunk_w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $trunk_w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

# Stack from TopMetal1 down to a Metal3 track at x y: TopVia1, Metal5,
# Via4, Metal4, Via3, each a small array.
proc fb_layout::drop {x y} {
    fb_layout::square via5 $x $y 1.46
    fb_layout::square m5 $x $y 2.0
    fb_layout::square via4 $x $y 1.2
    fb_layout::square m4 $x $y 1.6
    fb_layout::square via3 $x $y 1.2
}

# ---- capacitor array ----------------------------------------------------------
#   Each unit's bottom plate lands on its net's Metal3 bus through Via4 and
#   Via3 arrays; the buses run down to the array's lower edge and on in
#   Metal4 over the collectors to their own. Metal3 sees a third of Metal4's
#   coupling to a plate of another net above it. Top plates join along
#   their column on TopMetal1, P columns up to outp's bus above the array,
#   N columns down to outn's bus below it. outp's bus comes down the left
#   edge and outn's at the right, each to its collector.
proc fb_layout::draw_array {y0 collectors} {
    variable columns
    variable cap_side
    variable bus_w
    variable top_w
    variable out_w
    variable out_keep
    variable ends
    variable track_y
    fb_layout::check_array
    set plate [expr {$cap_side + 1.2}]
    set pitch [fb_layout::pitch]
    set slots [fb_layout::slots]
    variable array
    set nrows [expr {[llength $array] / $columns}]
    set ybottom [expr {$y0 + $out_w + $out_keep}]
    set ytop [expr {$ybottom + $nrows * $pitch - ($pitch - $plate)}]
    set cells [dict create]

    set lowest [dict create]
    set highest [dict create]
    foreach slot $slots {
        lassign $slot label row column
        set info [fb_layout::bank $label]
        set side [fb_layout::unit_side [dict get $info bank]]
        if {![dict exists $cells $side]} {
            dict set cells $side [fb_layout::cell cap_cmim w $side l $side]
        }
        set x [fb_layout::column_x $column]
        set y [expr {$ybottom + $plate / 2.0 + $row * $pitch}]
        fb_layout::place [dict get $cells $side] [fb_layout::instance XC[dict get $info bank][dict get $info side]] $x $y
        set net [dict get $info bottom]
        set xb [fb_layout::bus_x $column $net]
        set ya [expr {$y - $side / 2.0 + 0.5}]
        set yz [expr {$y + $side / 2.0 - 0.5}]
        fb_layout::rect via4 [expr {$xb - $bus_w / 2.0 + 0.1}] $ya [expr {$xb + $bus_w / 2.0 - 0.1}] $yz
        fb_layout::rect m4 [expr {$xb - $bus_w / 2.0}] [expr {$ya - 0.1}] [expr {$xb + $bus_w / 2.0}] [expr {$yz + 0.1}]
        fb_layout::rect via3 [expr {$xb - $bus_w / 2.0 + 0.1}] $ya [expr {$xb + $bus_w / 2.0 - 0.1}] $yz
        set key [list $column $net]
        set yend [expr {$y + $side / 2.0 - 0.5}]
        if {![dict exists $highest $key] || [dict get $highest $key] < $yend} {
            dict set highest $key $yend
        }
        dict lappend lowest $column $y
    }

    # buses down to the collectors
    dict for {key top} $highest {
        lassign $key column net
        set xb [fb_layout::bus_x $column $net]
        set index [fb_layout::track_of $collectors $net below]
        lassign [dict get $track_y $collectors $index] yt w
        set yturn [expr {$ybottom - $out_keep / 2.0}]
        fb_layout::rect m3 [expr {$xb - $bus_w / 2.0}] [expr {$yturn - 0.5}] [expr {$xb + $bus_w / 2.0}] [expr {$top + 0.1}]
        fb_layout::rect via3 [expr {$xb - $bus_w / 2.0 + 0.1}] [expr {$yturn - 0.4}] [expr {$xb + $bus_w / 2.0 - 0.1}] [expr {$yturn + 0.4}]
        fb_layout::rect m4 [expr {$xb - $bus_w / 2.0}] [expr {$yt - $w / 2.0}] [expr {$xb + $bus_w / 2.0}] [expr {$yturn + 0.5}]
        fb_layout::rect via3 [expr {$xb - $bus_w / 2.0 + 0.1}] [expr {$yt - $w / 2.0 + 0.1}] \
            [expr {$xb + $bus_w / 2.0 - 0.1}] [expr {$yt + $w / 2.0 - 0.1}]
        dict lappend ends [list $collectors $index $net] [expr {$xb - $bus_w / 2.0}] [expr {$xb + $bus_w / 2.0}]
    }

    # top plates
    set first [fb_layout::column_x 0]
    set last [fb_layout::column_x [expr {$columns - 1}]]
    set ybus_n [expr {$y0 + $out_w / 2.0}]
    set ybus_p [expr {$ytop + $out_keep + $out_w / 2.0}]
    set xp [expr {$first - $plate / 2.0 - 1.64 - $out_w / 2.0}]
    set xn [expr {-$xp}]
    set h [expr {$top_w / 2.0}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [fb_layout::column_x $c]
        set ys [lsort -real [dict get $lowest $c]]
        set side [string index [lindex [lsearch -inline -index 2 -integer $slots $c] 0] end]
        if {$side eq "P"} {
            fb_layout::rect m6 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [expr {$ybus_p + $out_w / 2.0}]
        } else {
            fb_layout::rect m6 [expr {$x - $h}] [expr {$ybus_n - $out_w / 2.0}] [expr {$x + $h}] [lindex $ys end]
        }
    }
    set hw [expr {$out_w / 2.0}]
    foreach {net x ybus} [list outp $xp $ybus_p outn $xn $ybus_n] {
        set index [fb_layout::track_of $collectors $net below]
        set yt [lindex [dict get $track_y $collectors $index] 0]
        set xa [expr {$net eq "outp" ? $x - $hw : [fb_layout::column_x 1] - $h}]
        set xz [expr {$net eq "outp" ? [fb_layout::column_x [expr {$columns - 1}]] + $h : $x + $hw}]
        fb_layout::rect m6 $xa [expr {$ybus - $hw}] $xz [expr {$ybus + $hw}]
        fb_layout::rect m6 [expr {$x - $hw}] [expr {$yt - 1.2}] [expr {$x + $hw}] [expr {$ybus + $hw}]
        fb_layout::drop $x $yt
        dict lappend ends [list $collectors $index $net] [expr {$x - 0.8}] [expr {$x + 0.8}]
    }
    return [list [expr {$ybus_p + $out_w / 2.0}] [expr {$xp - $hw}] [expr {$xn + $hw}]]
}

# ---- labels -----------------------------------------------------------------

# A label on the widest piece of metal of a net's first track, or on its
# trunk; ports made in order.
proc fb_layout::label_nets {} {
    variable ports
    variable named
    variable ends
    variable track_y
    variable trunks
    variable trunk_w
    variable reach
    foreach net [concat $ports $named] {
        set found {}
        foreach {n x} $trunks {
            if {$n eq $net} {
                set ys [dict get $reach [list $n $x]]
                set found [list metal4 $x [tcl::mathfunc::max {*}$ys]]
                break
            }
        }
        if {$found eq ""} {
            dict for {key xs} $ends {
                lassign $key channel index n
                if {$n ne $net} continue
                set y [lindex [dict get $track_y $channel $index] 0]
                set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
                set found [list metal3 $x $y]
                break
            }
        }
        if {$found eq ""} { error "net $net has no track or trunk to label" }
        lassign $found layer x y
        box values [fb_layout::snap [expr {$x - 0.1}]]um [fb_layout::snap [expr {$y - 0.1}]]um \
            [fb_layout::snap [expr {$x + 0.1}]]um [fb_layout::snap [expr {$y + 0.1}]]um
        label $net c $layer
        if {$net in $ports} { port make }
    }
}

proc fb_layout::draw {gds} {
    variable rows
    variable guard_w
    variable margin
    variable ring_keep
    variable well_gap
    variable ends [dict create]
    variable track_y [dict create]
    variable reach [dict create]
    variable used
    cell_layout::forget
    array unset used
    fb_layout::check_rows

    load britia_fb -silent
    box values 0 0 0 0

    # rows and the channels below them, bottom to top
    #   a row with an nwell keeps well_gap from the ptap rings of the next
    set names [lmap {n islands} $rows {set n}]
    set top [fb_layout::place_tracks [lindex $names 0] [expr {$guard_w + $margin}]]
    set below {}
    set well 0
    foreach name $names next [concat [lrange $names 1 end] collectors] {
        set y0 [expr {$top + $ring_keep}]
        set own [string match *pmos* [fb_layout::row $name]]
        if {$below ne "" && ($own || $well)} {
            set y0 [expr {max($y0, $below + 0.4 + $well_gap)}]
        }
        set below [lindex [fb_layout::row_heights $name $y0] 2]
        set top [fb_layout::place_tracks $next [expr {$below + $ring_keep}]]
        fb_layout::draw_row $name $y0 $next
        set well $own
    }
    lassign [fb_layout::draw_array [expr {$top + 1.0}] collectors] ytop xleft xright

    # vss trunks reach the guard ring's lower side
    variable trunks
    set y [expr {$guard_w / 2.0}]
    foreach {net x} $trunks {
        if {$net ne "vss"} continue
        fb_layout::stack $x $y 1 3 0.5
        dict lappend reach [list $net $x] $y
    }
    fb_layout::draw_tracks
    fb_layout::draw_trunks

    cell_layout::tap_ring nmos [expr {$xleft - $margin - $guard_w}] 0 \
        [expr {$xright + $margin + $guard_w}] [expr {$ytop + $margin + $guard_w}] $guard_w
    fb_layout::label_nets

    select top cell
    gds write $gds
}

cell_layout::batch britia_fb.tcl CELL_GDS fb_layout::draw
