# ----------------------------------------------------------------------------
# common.tcl: drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------
#
# Sourced by each cell's script, in Magic with the kit's magicrc or in tclsh
# (the tests), where only the plain procedures run.

namespace eval cell_layout {
    variable grid 0.005
    variable layers {m1 m2 m3 m4 m5 m6 via1 via2 via3 via4 via5 psd psc nsd nsc nwell}
}

# ---- coordinates ------------------------------------------------------------
proc cell_layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# ---- paint ------------------------------------------------------------------
proc cell_layout::rect {layer x1 y1 x2 y2} {
    variable layers
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty rectangle $x1 $y1 $x2 $y2 on $layer"
    }
    if {$layer ni $layers} {
        error "layer \"$layer\" is not drawn here"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cell_layout::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from Metal$from up to Metal($to + 1), centred at x y.
proc cell_layout::stack {x y from to {width 0.42}} {
    set w [expr {max($width - 0.1, 0.32)}]
    for {set m $from} {$m <= $to} {incr m} {
        if {$m > $from} {
            rect m$m [expr {$x - $w / 2 - 0.05}] [expr {$y - 0.21}] [expr {$x + $w / 2 + 0.05}] [expr {$y + 0.21}]
        }
        rect via$m [expr {$x - $w / 2 + 0.06}] [expr {$y - 0.1}] [expr {$x + $w / 2 - 0.06}] [expr {$y + 0.1}]
    }
}

# ---- generated devices ------------------------------------------------------
# One cell for each set of generator parameters; forget clears the cache
# before a new top cell is drawn.
proc cell_layout::gencell {device args} {
    variable cells
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set defaults [sg13g2::${device}_defaults]
        set params [sg13g2::${device}_check [dict merge $defaults $args]]
        set cells($key) [magic::gencell_makecell sg13g2::$device {*}$params]
    }
    return $cells($key)
}

proc cell_layout::forget {} {
    variable cells
    array unset cells
}

proc cell_layout::place {cell name x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# ---- matched orders ---------------------------------------------------------
# n units of each of two devices in ABBA order, a middle unit on the axis.
proc cell_layout::abba {a b n {middle {}}} {
    if {![string is integer -strict $n] || $n < 2 || $n % 2} {
        error "abba needs an even count of units, not \"$n\""
    }
    if {$a eq $b} {
        error "abba needs two devices, not \"$a\" twice"
    }
    set order {}
    for {set i 0} {$i < $n / 2} {incr i} {
        lappend order $a $b $b $a
    }
    set half [expr {[llength $order] / 2}]
    return [concat [lrange $order 0 [expr {$half - 1}]] $middle [lrange $order $half end]]
}

# ---- tap ring ---------------------------------------------------------------
# Diffusion, contacts and Metal1 of width w around a box: ptap for an NMOS
# or resistor row, ntap in its nwell for a PMOS row.
proc cell_layout::tap_ring {kind x1 y1 x2 y2 w} {
    if {$kind eq "pmos"} {
        lassign {nsd nsc} diff cont
    } else {
        lassign {psd psc} diff cont
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        rect $diff {*}$side
        rect m1 {*}$side
    }
    set c [expr {($w - 0.16) / 2.0}]
    foreach side $sides {
        lassign $side a b c2 d
        rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$c2 - $c}] [expr {$d - $c}]
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# ---- trunks and straps ------------------------------------------------------
# Shared by the cells that run one Metal4 trunk a net down the middle and
# Metal3 straps along their rows. Each takes the cell's namespace, whose
# variables (used, reach, ends, trunks, trunk_pitch, trunk_w, stub_w,
# strap_w) it reads and writes.

# A fresh instance name for a placed unit of NAME.
proc cell_layout::instance {ns name} {
    namespace upvar $ns used used
    return ${name}_[incr used($name)]
}

# Note that NET's trunk must reach y.
proc cell_layout::touch {ns net y} {
    namespace upvar $ns reach reach
    dict lappend reach $net $y
}

proc cell_layout::stub {ns x ya yb} {
    namespace upvar $ns stub_w stub_w
    rect m2 [expr {$x - $stub_w / 2.0}] [expr {min($ya, $yb)}] \
        [expr {$x + $stub_w / 2.0}] [expr {max($ya, $yb)}]
}

# A stub from ya to the strap of its net at y, noted for the strap's extent.
proc cell_layout::to_strap {ns net x ya y side} {
    namespace upvar $ns ends ends strap_w strap_w
    set yb [expr {$y + ($side eq "below" ? -1 : 1) * $strap_w / 2.0}]
    stub $ns $x $ya $yb
    square via2 $x $y 0.2
    dict lappend ends [list $net $y] $x
}

# x of each trunk, centred on the axis.
proc cell_layout::trunk_x {ns net} {
    namespace upvar $ns trunks trunks trunk_pitch trunk_pitch
    set i [lsearch -exact $trunks $net]
    if {$i < 0} { error "no $net trunk" }
    return [expr {($i - ([llength $trunks] - 1) / 2.0) * $trunk_pitch}]
}

# Each trunk from the lowest to the highest y that it must reach.
proc cell_layout::draw_trunks {ns} {
    namespace upvar $ns trunks trunks trunk_w trunk_w reach reach
    foreach net $trunks {
        if {![dict exists $reach $net]} {
            error "the $net trunk reaches nothing"
        }
        set ys [dict get $reach $net]
        set x [trunk_x $ns $net]
        rect m4 [expr {$x - $trunk_w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
            [expr {$x + $trunk_w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    }
}

# ---- batch run --------------------------------------------------------------
# In Magic, draw the cell into the GDS that the environment variable names
# and quit; sourced by tclsh, do nothing.
proc cell_layout::batch {script variable draw} {
    if {![namespace exists ::magic] || ![llength [info commands ::magic::gencell]]} {
        return
    }
    if {![info exists ::env($variable)]} {
        puts stderr "$script: set $variable to the GDS to write"
        exit 1
    }
    if {[catch {uplevel #0 [list $draw $::env($variable)]} message]} {
        puts stderr "$script: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
