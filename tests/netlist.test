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

cleanupTests
