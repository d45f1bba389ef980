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
