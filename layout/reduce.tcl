#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# reduce.tcl: extracted OTA netlist reduced for the channel's benches
# ----------------------------------------------------------------------------
#
#   tclsh layout/reduce.tcl IN OUT ?-couple_ff C?
#
# Magic writes one device a finger and every coupling capacitor it finds,
# which makes the channel's transients about four times slower than the
# schematic's. Three steps take most of that back: fingers that are equal in
# every parameter and net (drain and source either way round, their junctions
# exchanged with them) become one instance with m copies, which the model
# scales exactly; a shorted dummy (drain, gate and source on one net) is
# dropped; a coupling under C fF (default 0.1) is moved to vss at both of its
# nodes. Every other line is kept as it is. Fingers are not merged into ng:
# the model takes given junctions as the whole device's and then lays its
# gate-edge perimeter out differently, about 20 % less drain capacitance on
# a 12-finger device.

namespace eval reduce {
    variable mos {sg13_lv_nmos sg13_lv_pmos}
}

# ---- numbers ----------------------------------------------------------------

# A SPICE number with an optional scale suffix, in SI units.
proc reduce::value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# ---- parameters -------------------------------------------------------------

proc reduce::params {words} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name text]} {
            error "not a parameter: '$word'"
        }
        dict set params [string tolower $name] $text
    }
    return $params
}

# ---- reduction --------------------------------------------------------------

# The reduced text of netlist TEXT, and counts of what was done, as a dict:
# text, fingers (device lines read), devices (instances written), dummies,
# grounded (couplings moved to vss).
proc reduce::netlist {text {couple_ff 0.1}} {
    variable mos
    if {![string is double -strict $couple_ff] || $couple_ff < 0} {
        error "-couple_ff takes a capacitance in fF, not '$couple_ff'"
    }
    set limit [expr {$couple_ff * 1e-15}]
    set before {}
    set after {}
    set groups [dict create]
    set order {}
    set grounded [dict create]
    set counts [dict create fingers 0 devices 0 dummies 0 grounded 0]
    set inside 0
    set done 0

    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside || $done} { error "more than one subcircuit in the netlist" }
            set inside 1
            lappend before $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} { error ".ends without .subckt" }
            set inside 0
            set done 1
            set tail [list $line]
            continue
        }
        if {!$inside} {
            if {$done} { lappend tail $line } else { lappend before $line }
            continue
        }
        if {[string index $first 0] eq "+"} {
            error "continuation lines are not read: '$line'"
        }

        # devices
        if {[string index $first 0] eq "x" && [llength $words] >= 6 &&
                [lindex $words 5] in $mos} {
            lassign $words name drain gate source bulk model
            set params [params [lrange $words 6 end]]
            foreach key {w l} {
                if {![dict exists $params $key]} { error "no $key on '$line'" }
            }
            dict incr counts fingers
            if {$drain eq $gate && $gate eq $source} {
                dict incr counts dummies
                continue
            }
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                foreach {a b} {ad as pd ps} {
                    set va [expr {[dict exists $params $a] ? [dict get $params $a] : 0}]
                    set vb [expr {[dict exists $params $b] ? [dict get $params $b] : 0}]
                    dict set params $a $vb
                    dict set params $b $va
                }
            }
            set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            dict unset params m
            set params [lsort -stride 2 -index 0 $params]
            set key [list $model $drain $gate $source $bulk $params]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create name $name m 0]
            }
            dict set groups $key m [expr {[dict get $groups $key m] + $copies}]
            continue
        }

        # small couplings
        if {$first ne "" && [string index $first 0] eq "c" && [llength $words] == 4} {
            lassign $words name a b text
            set farad [value $text]
            if {$farad < $limit && $a ni {0 vss} && $b ni {0 vss}} {
                dict incr counts grounded
                foreach node [list $a $b] {
                    dict set grounded $node [expr {([dict exists $grounded $node] ? [dict get $grounded $node] : 0) + $farad}]
                }
                continue
            }
        }
        lappend after $line
    }
    if {!$done} { error "no complete subcircuit in the netlist" }

    set devices {}
    foreach key $order {
        lassign $key model drain gate source bulk params
        set group [dict get $groups $key]
        set line "[dict get $group name] $drain $gate $source $bulk $model"
        dict for {k v} $params { append line " $k=$v" }
        append line " m=[dict get $group m]"
        lappend devices $line
    }
    dict set counts devices [llength $devices]

    set index 0
    set shunts {}
    foreach node [lsort [dict keys $grounded]] {
        lappend shunts [format "Cgnd%d %s vss %.6g" $index $node [dict get $grounded $node]]
        incr index
    }
    dict set counts text [join [concat $before $devices $after $shunts $tail] \n]
    return $counts
}

# ---- command ----------------------------------------------------------------

proc reduce::main {argv} {
    set usage "usage: reduce.tcl IN OUT ?-couple_ff C?"
    if {[llength $argv] ni {2 4}} { error $usage }
    lassign $argv in out flag couple
    if {[llength $argv] == 4 && $flag ne "-couple_ff"} { error $usage }
    if {$couple eq ""} { set couple 0.1 }
    set f [open $in]
    set text [read $f]
    close $f
    set result [netlist $text $couple]
    set header "* reduced by layout/reduce.tcl from $in: [dict get $result fingers] fingers into\
[dict get $result devices] devices, [dict get $result dummies] shorted dummies dropped,\
[dict get $result grounded] couplings under $couple fF grounded (generated, not committed)"
    set f [open $out w]
    puts $f $header
    puts $f [dict get $result text]
    close $f
    puts "reduce.tcl: [dict get $result fingers] fingers into [dict get $result devices] devices,\
[dict get $result dummies] dummies dropped, [dict get $result grounded] couplings grounded"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reduce::main $argv} message]} {
        puts stderr "reduce.tcl: $message"
        exit 1
    }
}
