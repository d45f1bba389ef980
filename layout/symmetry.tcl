#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# symmetry.tcl: matched nodes' capacitance in an extracted netlist
# ----------------------------------------------------------------------------
#
#   tclsh layout/symmetry.tcl CELL NETLIST ?-limit PERCENT?
#
# A node's capacitance is the sum of every capacitor on it, to ground and to
# other nets, as Magic extracts them; device junctions are the models'. The
# inner nodes of an rppd chain carry Magic's names, so they are found by
# walking the chain from one named end to the other and numbered from the
# first end, as in the schematic (rcp_1 next to g2n). Each pair's spread is
# |Ca - Cb| over the smaller of the two. Exits 1 when a pair spreads more
# than the limit (2 % unless given), and on a file that is missing, cut
# short or not read in full.

namespace eval symmetry {
    variable limit 2.0

    # ---- matched nodes: a pair of nets, or {chain NAME FROM TO NAME FROM TO}
    variable matched {
        britia_ota {
            {c1p c1n} {s1p s1n} {outp outn} {g2p g2n} {inp inn} {gf1p gf1n}
            {f2p f2n} {gnp gnn} {gpp gpn} {xsp xsn}
            {chain rcp g2n s1cm rcn g2p s1cm}
            {chain rpp f2p gpp rpn f2n gpn}
            {chain rf1p ib2 gf1p rf1n ib2 gf1n}
            {chain rnp ibff gnp rnn ibff gnn}
        }
        britia_comp {
            {sn rn} {xa xb} {sp rp} {sb rb} {q qb} {inp inn} {n1 n2}
        }
    }
}

# ---- numbers ----------------------------------------------------------------

proc symmetry::value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# ---- reading ----------------------------------------------------------------

# A flat netlist's text read as a dict: caps (node to total farads), rppd
# (the two ends of each rppd) and devices (every node on another device).
proc symmetry::parse {text} {
    set caps [dict create]
    set rppd {}
    set devices [dict create]
    set opened 0
    set closed 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [lindex $words 0]
        switch -regexp -nocase -- $first {
            {^\*} continue
            {^\.subckt$} { incr opened; continue }
            {^\.ends$} { incr closed; continue }
            {^\.end$} continue
            {^c} {
                if {[llength $words] != 4} {
                    error "line $number: a capacitor is two nodes and a value: '$line'"
                }
                lassign $words - a b text
                if {[catch {symmetry::value $text} farad]} {
                    error "line $number: $farad"
                }
                foreach node [list $a $b] {
                    dict set caps $node [expr {([dict exists $caps $node] ? [dict get $caps $node] : 0.0) + $farad}]
                }
            }
            {^x} {
                set model [lsearch -regexp $words =]
                set model [expr {$model < 0 ? [llength $words] - 1 : $model - 1}]
                if {$model < 2} {
                    error "line $number: a device with no nodes: '$line'"
                }
                set nodes [lrange $words 1 [expr {$model - 1}]]
                if {[lindex $words $model] eq "rppd"} {
                    lappend rppd [lrange $nodes 0 1]
                } else {
                    foreach node $nodes { dict set devices $node 1 }
                }
            }
            {^r} continue
            default {
                error "line $number: not a line of a flat netlist: '$line'"
            }
        }
    }
    if {$opened != 1 || $closed != 1} {
        error "not one whole subcircuit (.subckt $opened, .ends $closed)"
    }
    return [dict create caps $caps rppd $rppd devices $devices]
}

proc symmetry::read {path} {
    if {![file exists $path]} {
        error "no $path (make extracted)"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    return [symmetry::parse $text]
}

# ---- chains -----------------------------------------------------------------

# Inner nodes of the rppd chain from one net to another, in order from the
# first. An inner node joins two rppd segments and no other device.
proc symmetry::chain {netlist from to} {
    set ends [dict create]
    foreach segment [dict get $netlist rppd] {
        lassign $segment a b
        dict lappend ends $a $b
        dict lappend ends $b $a
    }
    set devices [dict get $netlist devices]
    set found {}
    if {[dict exists $ends $from]} {
        foreach start [dict get $ends $from] {
            set previous $from
            set node $start
            set nodes {}
            while {$node ne $to && [dict exists $ends $node] && [llength [dict get $ends $node]] == 2
                    && ![dict exists $devices $node] && [llength $nodes] <= [dict size $ends]} {
                lappend nodes $node
                set next [lsearch -inline -exact -not [dict get $ends $node] $previous]
                if {$next eq ""} break
                set previous $node
                set node $next
            }
            if {$node eq $to && [llength $nodes]} { lappend found $nodes }
        }
    }
    if {[llength $found] != 1} {
        error "[expr {[llength $found] ? "[llength $found] rppd chains" : "no rppd chain"}] from $from to $to"
    }
    return [lindex $found 0]
}

# The pairs of one cell's table as node names of the netlist: a chain's
# inner nodes become NAME_1 .. NAME_n and are added to caps.
proc symmetry::pairs {netlist table} {
    set caps [dict get $netlist caps]
    set pairs {}
    foreach entry $table {
        if {[lindex $entry 0] ne "chain"} {
            if {[llength $entry] != 2} { error "a pair is two nets, not '$entry'" }
            lappend pairs $entry
            continue
        }
        lassign $entry - name_a from_a to_a name_b from_b to_b
        set nodes_a [symmetry::chain $netlist $from_a $to_a]
        set nodes_b [symmetry::chain $netlist $from_b $to_b]
        if {[llength $nodes_a] != [llength $nodes_b]} {
            error "$name_a has [llength $nodes_a] inner nodes, $name_b [llength $nodes_b]"
        }
        set k 0
        foreach a $nodes_a b $nodes_b {
            incr k
            foreach {name node} [list ${name_a}_$k $a ${name_b}_$k $b] {
                dict set caps $name [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
            }
            lappend pairs [list ${name_a}_$k ${name_b}_$k]
        }
    }
    return [list $caps $pairs]
}

# ---- the check --------------------------------------------------------------

# Each pair with both capacitances (fF) and its spread (%).
proc symmetry::spreads {caps pairs} {
    set out {}
    foreach pair $pairs {
        lassign $pair a b
        foreach node $pair {
            if {![dict exists $caps $node]} { error "no capacitance on $node" }
        }
        set ca [dict get $caps $a]
        set cb [dict get $caps $b]
        if {min($ca, $cb) <= 0} { error "no capacitance on [expr {$ca <= 0 ? $a : $b}]" }
        lappend out [list $a [expr {$ca * 1e15}] $b [expr {$cb * 1e15}] \
            [expr {100.0 * abs($ca - $cb) / min($ca, $cb)}]]
    }
    return $out
}

# Every pair of a table (as in matched) in the netlist at path, and those
# that spread more than the limit (%).
proc symmetry::check {table path {limit ""}} {
    if {$limit eq ""} { set limit $symmetry::limit }
    if {![string is double -strict $limit] || $limit <= 0} {
        error "a limit is a percentage, not '$limit'"
    }
    set netlist [symmetry::read $path]
    lassign [symmetry::pairs $netlist $table] caps pairs
    set rows [symmetry::spreads $caps $pairs]
    set failed {}
    foreach row $rows {
        if {[lindex $row 4] > $limit} { lappend failed $row }
    }
    return [list $rows $failed]
}

proc symmetry::table {cell} {
    variable matched
    if {![dict exists $matched $cell]} { error "no matched nodes for cell \"$cell\"" }
    return [dict get $matched $cell]
}

proc symmetry::main {argv} {
    if {[llength $argv] ni {2 4} || ([llength $argv] == 4 && [lindex $argv 2] ne "-limit")} {
        puts stderr "usage: tclsh layout/symmetry.tcl CELL NETLIST ?-limit PERCENT?"
        exit 2
    }
    lassign $argv cell path - limit
    if {[catch {symmetry::check [symmetry::table $cell] $path $limit} result]} {
        puts stderr "symmetry.tcl: $result"
        exit 1
    }
    lassign $result rows failed
    if {$limit eq ""} { set limit $symmetry::limit }
    foreach row $rows {
        lassign $row a ca b cb spread
        puts [format "%-8s %8.2f fF   %-8s %8.2f fF   %5.2f %%%s" $a $ca $b $cb $spread \
            [expr {$spread > $limit ? "   over $limit %" : ""}]]
    }
    if {[llength $failed]} {
        puts stderr "symmetry.tcl: [llength $failed] of [llength $rows] pairs of $cell spread more than $limit %"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    symmetry::main $argv
}
