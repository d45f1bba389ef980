#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fbsweep.tcl: britia_fb's mode switches swept in width
# ----------------------------------------------------------------------------
#
#   tclsh scripts/fbsweep.tcl ?-ratio P/N,...? ?-corners A,B? ?-jobs N? ?-out DIR? WIDTH ...
#
# WIDTH is the NMOS width of the 4 pF branch's transmission gate in um; the
# 2 pF branch's gate takes half of it, and each PMOS takes -ratio times its
# NMOS (default: the ratio drawn in the cell). Every ratio is run with every
# width.

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval fbsweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell spice/britia_fb.spice

    # each mode's edge at typ, trimmed against nominal
    variable trim 0.970
    variable window {0.75 1.25}
    variable pm_min 55.0

    # fingers no wider than this, in um
    variable finger 5.0

    variable modes {0 1 2}
    variable mode_name {0 10 1 20 2 40}
}

# ---- the cell at another width ------------------------------------------------

# The eight switch devices of TEXT, a dict NAME -> {w ng}, widths in um.
proc fbsweep::switches {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(XS[24][PN][NP])\s} $line -> name]} continue
        if {![regexp {\sw=([0-9.]+)u\s} $line -> w] || ![regexp {\sng=([0-9]+)} $line -> ng]} {
            error "switch $name has no width in um or no ng: $line"
        }
        dict set found $name [list $w $ng]
    }
    foreach branch {2 4} {
        foreach side {P N} {
            foreach type {N P} {
                if {![dict exists $found XS$branch$side$type]} {
                    error "no switch XS$branch$side$type in the cell"
                }
            }
        }
    }
    return $found
}

# The PMOS-to-NMOS width ratio of the 4 pF gates in TEXT.
proc fbsweep::ratio {text} {
    set devices [switches $text]
    return [expr {[lindex [dict get $devices XS4PP] 0] / double([lindex [dict get $devices XS4PN] 0])}]
}

# TEXT with the 4 pF gates' NMOS at WIDTH um, their PMOS at RATIO times that,
# the 2 pF gates at half, and each device in fingers of at most FINGER um.
proc fbsweep::scale {text width ratio {finger 5.0}} {
    if {![string is double -strict $width] || $width <= 0} {
        error "a width must be a positive number of um, not '$width'"
    }
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "a P/N ratio must be a positive number, not '$ratio'"
    }
    switches $text
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^XS([24])[PN]([NP])\s} $line -> branch type]} {
            set w [expr {$width * ($branch == 4 ? 1.0 : 0.5) * ($type eq "P" ? $ratio : 1.0)}]
            set ng [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
            regsub {\sw=[0-9.]+u(\s+)} $line " w=[format %g $w]u\\1" line
            regsub {\sng=[0-9]+} $line " ng=$ng" line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The capacitors' sizes in TEXT: a dict c1, c2, c4 -> {w l m}, w and l in
# um, m the units (1 when not given).
proc fbsweep::capacitors {text} {
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^XC([124])P\s.*cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+m=([0-9]+))?} $line -> n w l m]} {
            if {$m eq ""} { set m 1 }
            dict set sizes c$n [list $w $l $m]
        }
    }
    foreach name {c1 c2 c4} {
        if {![dict exists $sizes $name]} { error "no capacitor [string toupper $name]P in the cell" }
    }
    return $sizes
}

# ---- the sweep's own configuration and deck -------------------------------------

proc fbsweep::config {tag cellpath deckpath} {
    return [join [list \
        "include = \"signoff/britia.toml\"" \
        "name = \"fbsweep_$tag\"" \
        "" \
        "\[\[cell\]\]" \
        "name = \"britia_fb\"" \
        "schematic = \"$cellpath\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"fbsw\"" \
        "deck = \"$deckpath\"" \
        ""] \n]
}

# britia_fb alone at the summing-node level: each closed switch's
# on-resistance from the voltage across it against that across its
# capacitor, and the capacitance the cell adds to a summing node beyond its
# closed capacitors, at 1 MHz.
proc fbsweep::deck {sizes} {
    set copies {}
    foreach name {c1 c2 c4} {
        lassign [dict get $sizes $name] w l m
        lappend copies "V$name $name 0 dc 0 ac 1" "X$name $name 0 cap_cmim w=${w}u l=${l}u m=$m"
    }
    return [join [list \
        "* fbsw: britia_fb alone, its switches' resistance and load" \
        ".include benches/tb_lib.spice" \
        "Vdd vdd 0 {vdd}" \
        ".param bw=0" \
        "Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}" \
        "Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}" \
        "Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg" \
        "Von2 on2 0 {bw > 1.5 ? 0 : 1}" \
        "Von4 on4 0 {bw > 0.5 ? 0 : 1}" \
        "* the channel's summing nodes sit at 0.556 to 0.569 vdd" \
        "Vinp inp 0 dc {0.564*vdd} ac 1" \
        "Vinn inn 0 dc {0.564*vdd}" \
        "Voutp outp 0 dc {0.564*vdd}" \
        "Voutn outn 0 dc {0.564*vdd}" \
        "Xfb vdd 0 inp inn outp outn bw1 bw0 britia_fb" \
        {*}$copies \
        ".control" \
        "op" \
        "let o2 = v(on2)" \
        "let o4 = v(on4)" \
        "set on2 = \"\$&o2\"" \
        "set on4 = \"\$&o4\"" \
        "ac lin 1 1e6 1e6" \
        "let w = 2*pi*1e6" \
        "let c1 = mag(i(vc1))/w" \
        "let c2 = mag(i(vc2))/w" \
        "let c4 = mag(i(vc4))/w" \
        "let cin = imag(-i(vinp))/w" \
        "let csum_ff = 1e15*(cin - c1 - \$on2*c2 - \$on4*c4)" \
        "echo \"csum_ff = \$&csum_ff\"" \
        "if \$on2 > 0.5" \
        "  let ron2_ohm = mag(v(inp) - v(xfb.x2p))/(mag(v(xfb.x2p) - v(outp))*w*c2)" \
        "  echo \"ron2_ohm = \$&ron2_ohm\"" \
        "end" \
        "if \$on4 > 0.5" \
        "  let ron4_ohm = mag(v(inp) - v(xfb.x4p))/(mag(v(xfb.x4p) - v(outp))*w*c4)" \
        "  echo \"ron4_ohm = \$&ron4_ohm\"" \
        "end" \
        ".endc" \
        ".end" \
        ""] \n]
}

# ---- results ------------------------------------------------------------------

# The runs of corners::parse as a dict BENCH -> CORNER -> MODE -> figures. A
# run that failed, a label without a mode, or an expected corner and mode
# with no run is an error.
proc fbsweep::collect {runs benches corners modes} {
    set data [dict create]
    foreach run $runs {
        lassign $run bench label figures failure
        if {$bench ni $benches} continue
        if {$failure ne "" || [dict size $figures] == 0} {
            error "$bench $label gave no figures: $failure"
        }
        if {![regexp {^(\S+) bw=([0-9]+)(?:\.0+)?$} $label -> corner mode]} {
            error "$bench: a run labelled '$label' names no mode"
        }
        dict set data $bench $corner $mode $figures
    }
    foreach bench $benches {
        foreach corner $corners {
            foreach mode $modes {
                if {![dict exists $data $bench $corner $mode]} {
                    error "$bench: no run at $corner in mode $mode"
                }
            }
        }
    }
    return $data
}

# The least (SENSE min) or greatest (max) FIGURE of BENCH over CORNERS and
# MODES, as {value corner mode}. A run without the figure is an error.
proc fbsweep::worst {data bench figure sense corners modes} {
    set best {}
    foreach corner $corners {
        foreach mode $modes {
            set figures [dict get $data $bench $corner $mode]
            if {![dict exists $figures $figure]} {
                error "$bench at $corner in mode $mode printed no $figure"
            }
            set value [dict get $figures $figure]
            if {![string is double -strict $value]} {
                error "$bench at $corner in mode $mode: $figure is '$value'"
            }
            if {$best eq "" ||
                ($sense eq "min" && $value < [lindex $best 0]) ||
                ($sense eq "max" && $value > [lindex $best 0])} {
                set best [list $value $corner $mode]
            }
        }
    }
    return $best
}

# Each mode's edge over the corners once typ is trimmed to TRIM of nominal:
# a dict MODE -> {low high}, each TRIM times the corner's edge ratio over
# typ's.
proc fbsweep::edges {data corners modes trim} {
    if {"typ" ni $corners} { error "the edge spread needs the typ corner" }
    set result [dict create]
    foreach mode $modes {
        set reference [lindex [worst $data zt edge_ratio min typ $mode] 0]
        if {$reference <= 0} { error "zt at typ in mode $mode: edge_ratio $reference" }
        set low [lindex [worst $data zt edge_ratio min $corners $mode] 0]
        set high [lindex [worst $data zt edge_ratio max $corners $mode] 0]
        dict set result $mode [list [expr {$trim * $low / $reference}] [expr {$trim * $high / $reference}]]
    }
    return $result
}

# The mode's name in MHz.
proc fbsweep::mhz {mode} {
    variable mode_name
    return [dict get $mode_name $mode]
}

# One width's table row from the collected DATA.
proc fbsweep::row {data width pmos corners modes} {
    variable trim
    variable window
    lassign [worst $data loop pm_deg min $corners $modes] pm pc pmode
    lassign [worst $data cmloop pm_deg min $corners $modes] cm cc cmode
    set edges [edges $data $corners $modes $trim]
    set cells [list [format %g $width] [format %g $pmos] \
        [format "%.1f (%s, %s)" $pm $pc [mhz $pmode]] \
        [format "%.1f (%s, %s)" $cm $cc [mhz $cmode]]]
    set inside 1
    foreach mode $modes {
        lassign [dict get $edges $mode] low high
        lappend cells [format "%.3f to %.3f" $low $high]
        if {$low < [lindex $window 0] || $high > [lindex $window 1]} { set inside 0 }
    }
    set on2 [lsearch -all -inline -not $modes 2]
    lassign [worst $data fbsw ron2_ohm max $corners $on2] ron2 rc2
    lassign [worst $data fbsw ron4_ohm max $corners 0] ron4 rc4
    lassign [worst $data fbsw csum_ff max $corners $modes] csum sc smode
    lappend cells [format "%.0f (%s)" $ron2 $rc2] [format "%.0f (%s)" $ron4 $rc4] \
        [format "%.0f (%s, %s)" $csum $sc [mhz $smode]]
    variable pm_min
    set verdict [expr {$pm >= $pm_min && $cm >= $pm_min && $inside ? "meets" : "misses"}]
    lappend cells $verdict
    return $cells
}

proc fbsweep::main {argv} {
    variable root
    variable cell
    variable modes
    set usage "usage: fbsweep.tcl ?-ratio P/N,...? ?-corners A,B? ?-jobs N? ?-out DIR? WIDTH ?WIDTH ...?"
    set ratios {}
    set chosen {}
    set jobs 3
    set out runs
    set widths {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -ratio   { set ratios [split [lindex $argv [incr i]] ,] }
            -corners { set chosen [split [lindex $argv [incr i]] ,] }
            -jobs    { set jobs [lindex $argv [incr i]] }
            -out     { set out [lindex $argv [incr i]] }
            default  { lappend widths $a }
        }
    }
    if {[llength $widths] == 0} {
        puts stderr $usage
        return 2
    }
    cd $root
    set f [open $cell]
    set text [read $f]
    close $f
    if {[catch {
        if {![llength $ratios]} { set ratios [list [ratio $text]] }
        set sizes [capacitors $text]
        foreach ratio $ratios {
            foreach width $widths { scale $text $width $ratio }
        }
        set known [corners::config signoff/britia.toml]
    } message]} {
        puts stderr "fbsweep.tcl: $message"
        return 2
    }
    set corners [expr {[llength $chosen] ? $chosen : [dict get $known corners]}]

    set folder build/fbsweep
    file mkdir $folder
    set deckpath $folder/fbsw.sp
    set f [open $deckpath w]
    puts -nonewline $f [deck $sizes]
    close $f

    set rows {}
    set started [clock seconds]
    set cases {}
    foreach ratio $ratios {
        foreach width $widths { lappend cases $ratio $width }
    }
    foreach {ratio width} $cases {
        set tag n[string map {. p} [format %g $width]]_p[string map {. p} [format %g [expr {$width * $ratio}]]]
        file mkdir $folder/$tag
        set cellpath $folder/$tag/britia_fb.spice
        set f [open $cellpath w]
        puts -nonewline $f [scale $text $width $ratio]
        close $f
        set configpath $folder/fbsweep_$tag.toml
        set f [open $configpath w]
        puts -nonewline $f [config $tag $cellpath $deckpath]
        close $f
        # Every cell runs as its schematic: the drawn britia_fb's extraction
        # would otherwise stand in for the widths swept here.
        set cmd [list signoff sim $configpath loop cmloop zt fbsw --corner [join $corners ,] \
            --at bw=[join $modes ,] --samples 0 --schematic -j $jobs]
        puts "fbsweep.tcl: $width um: [join $cmd { }]"
        catch {exec {*}$cmd 2>@1} output
        set log [open $folder/$tag/signoff.log w]
        puts $log $output
        close $log
        set parsed [corners::parse $output]
        if {[catch {
            set data [collect [dict get $parsed runs] {loop cmloop zt fbsw} $corners $modes]
            set cells [row $data $width [expr {$width * $ratio}] $corners $modes]
        } message]} {
            set cells [list [format %g $width] [format %g [expr {$width * $ratio}]] - - - - - - - - "fails: $message"]
        }
        lappend rows $cells
    }

    # table
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    set stamp [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list \
        "# britia_fb's switches over their width" "" \
        "Made by `tclsh scripts/fbsweep.tcl [join $argv { }]` on $stamp ([format %.0f $minutes] min), each width by `signoff sim --schematic` of loop, cmloop, zt and the sweep's own fbsw deck at [join $corners {, }] in modes 10, 20 and 40 MHz. The edges are each corner's against typ, scaled to typ's trim at 0.970 of nominal. Generated file." "" \
        "| 4 pF gate N (um) | P (um) | loop pm (deg) | cm pm (deg) | edge 10 MHz | edge 20 MHz | edge 40 MHz | Ron 2 pF (Ohm) | Ron 4 pF (Ohm) | summing-node load (fF) | verdict |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach cells $rows {
        lappend lines "| [join $cells { | }] |"
    }
    file mkdir $out
    set name [file join $out fbsweep.md]
    set f [open $name w]
    puts $f [join $lines \n]
    close $f
    puts "fbsweep.tcl: wrote $name"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "fbsweep.tcl"} {
    exit [fbsweep::main $argv]
}
