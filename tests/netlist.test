# ----------------------------------------------------------------------------
# netlist.test: tb_ana_open against britia_ana
# ----------------------------------------------------------------------------
# netlist.test: the bench fixture tb_ana_open is britia_ana with two loops
# brought out. Joining its broken pairs (otp-outp, otn-outn, cmco-cmcc) must
# give britia_ana's device lines exactly, so the loop benches measure the
# channel that the other benches simulate.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# The device lines of subcircuit NAME in FILE, with nets renamed by MAP,
# comments dropped and spacing made single.
proc body {file name map} {
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            continue
        }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} break
        if {$inside} {
            set mapped {}
            foreach w $words {
                lappend mapped [expr {[dict exists $map $w] ? [dict get $map $w] : $w}]
            }
            lappend lines [join $mapped " "]
        }
    }
    if {!$inside} { error "no subcircuit $name in $file" }
    return [lsort $lines]
}

test netlist-1 {tb_ana_open joined equals britia_ana} -body {
    set ana [body [file join $root spice britia_ana.spice] britia_ana {}]
    set tb [body [file join $root benches tb_lib.spice] tb_ana_open {otp outp otn outn cmco cmc cmcc cmc}]
    expr {$ana eq $tb ? "equal" : "differ:\n[join $ana \n]\n--\n[join $tb \n]"}
} -result equal

test netlist-2 {a subcircuit that is not there is an error, not an empty body} -body {
    body [file join $root spice britia_ana.spice] nokit_cell {}
} -returnCodes error -match glob -result "no subcircuit nokit_cell*"

# ---- the bench source ------------------------------------------------------

# Faults of a tb_mixer body (device lines as body returns them): any element
# but R, C and 0 V ammeters, and any element from the common-mode node CM to
# ground but the one capacitor.
proc mixer_faults {lines cm} {
    set faults {}
    set capacitors 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $words 0] 0]]
        lassign [lrange $words 1 2] a b
        switch -- $kind {
            R {}
            C {
                if {[lsort [list $a $b]] eq [lsort [list $cm 0]]} { incr capacitors }
            }
            V {
                if {[lindex $words 3] ne "0"} { lappend faults "a source that is not an ammeter: $line" }
            }
            default { lappend faults "not a passive element: $line" }
        }
        if {$kind ne "C" && [lsort [list $a $b]] eq [lsort [list $cm 0]]} {
            lappend faults "a DC path from $cm to ground: $line"
        }
    }
    if {$capacitors != 1} { lappend faults "$capacitors capacitors from $cm to ground" }
    return $faults
}

# Every line that instantiates tb_mixer in the benches and command benches,
# as {file line}.
proc mixer_lines {} {
    set found {}
    set files [concat [glob [file join $::root benches *.sp]] [glob [file join $::root benches *.tcl]] \
                      [glob [file join $::root scripts *.tcl]]]
    foreach file [lsort $files] {
        set f [open $file]
        set text [read $f]
        close $f
        foreach line [split $text \n] {
            if {[regexp {^\s*"?X\w*\s.*\mtb_mixer\M} $line]} {
                lappend found [list [file tail $file] [string trim $line " \t\\\""]]
            }
        }
    }
    return $found
}

test netlist-3 {tb_mixer is passive, its common mode held by Ccm alone} -body {
    mixer_faults [body [file join $root benches tb_lib.spice] tb_mixer {}] cm
} -result {}

test netlist-4 {a behavioural follower, a DC path or a second capacitor is found} -body {
    list [mixer_faults {{Bcm cmr 0 V=0.5*(v(inp)+v(inn))} {Ccm cm 0 160p}} cm] \
         [mixer_faults {{Rcm cm 0 1k} {Ccm cm 0 40p}} cm] \
         [mixer_faults {{Vip ap inp 1} {Ccm cm 0 40p} {Cx 0 cm 1p}} cm]
} -result {{{not a passive element: Bcm cmr 0 V=0.5*(v(inp)+v(inn))}} {{a DC path from cm to ground: Rcm cm 0 1k}} {{a source that is not an ammeter: Vip ap inp 1} {2 capacitors from cm to ground}}}

test netlist-5 {every bench gives the source's Ccm by name, the transients the mixer's} -body {
    set transients {channel.sp trim.sp railstart.sp startup.sp modes.sp logic.tcl}
    set faults {}
    set lines [mixer_lines]
    foreach entry $lines {
        lassign $entry file line
        if {![regexp {\mccm=\{(\w+)\}} $line -> name] && ![regexp {\mccm=\{\w+\*(\w+)\}} $line -> name]} {
            lappend faults "$file: no ccm by name"
            continue
        }
        set want [expr {$file in $transients ? "ccm_mixer" : "ccm_held"}]
        if {$name ne $want} { lappend faults "$file: $name, not $want" }
    }
    # 15 source lines: the decks' own, and one for every command bench that
    # builds its channel with ota::channel (bias, dac, headroom and others)
    list [expr {[llength $lines] >= 15}] $faults
} -result {1 {}}

cleanupTests
