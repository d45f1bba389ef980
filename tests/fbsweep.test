# ----------------------------------------------------------------------------
# fbsweep.test: tcltest suite of scripts/fbsweep.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fbsweep.tcl]

proc readcase {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}

set cell [readcase fbsweep_cell.spice]
set output [readcase fbsweep_sim.txt]
set runs [dict get [corners::parse $output] runs]
set benches {loop cmloop zt fbsw}
set corners {typ slow_hot}
set modes {0 1 2}

proc device {text name} {
    foreach line [split $text \n] {
        if {[string match "$name *" $line]} {
            regexp {w=(\S+)\s.*ng=(\d+)} $line -> w ng
            return [list $w $ng]
        }
    }
    return {}
}

# ---- the cell at another width ------------------------------------------------

test fbsweep-1 {the drawn P/N ratio is read from the 4 pF gate} -body {
    fbsweep::ratio $cell
} -result 2.0

test fbsweep-2 {a width sets the 4 pF gate, half of it the 2 pF gate, the ratio each PMOS} -body {
    set text [fbsweep::scale $cell 100 1.5]
    list [device $text XS4PN] [device $text XS4PP] [device $text XS2NN] [device $text XS2NP]
} -result {{100u 20} {150u 30} {50u 10} {75u 15}}

test fbsweep-3 {fingers stay within 5 um, and a narrow gate keeps one} -body {
    set text [fbsweep::scale $cell 3 1]
    list [device $text XS4PN] [device $text XS2PN] [device [fbsweep::scale $cell 11 1] XS4NN]
} -result {{3u 1} {1.5u 1} {11u 3}}

test fbsweep-4 {the hold gates and the capacitors are left as drawn} -body {
    set text [fbsweep::scale $cell 400 1]
    list [device $text XH4PN] [dict get [fbsweep::capacitors $text] c4]
} -result {{1u 1} {51.6 51.6 1}}

test fbsweep-4b {a capacitor drawn as units gives its count} -body {
    set text [regsub -line {(XC2P\s.*l=[0-9.]+u)} $cell {\1 m=7}]
    dict get [fbsweep::capacitors $text] c2
} -result {36.5 36.5 7}

test fbsweep-5 {a cell that lacks a switch fails} -body {
    fbsweep::scale [string map {XS2NP XQ2NP} $cell] 100 1
} -returnCodes error -result {no switch XS2NP in the cell}

test fbsweep-6 {a switch whose width is not in um fails} -body {
    fbsweep::switches [string map {"w=160u  l=0.13u  ng=32" "w=1.6e-4 l=0.13u ng=32"} $cell]
} -returnCodes error -match glob -result {switch XS4PP has no width in um*}

test fbsweep-7 {a width that is not a positive number fails} -body {
    list [catch {fbsweep::scale $cell 0 1}] [catch {fbsweep::scale $cell wide 1}] [catch {fbsweep::scale $cell 10 -1}]
} -result {1 1 1}

test fbsweep-8 {a cell without its 2 pF capacitor fails} -body {
    fbsweep::capacitors [string map {XC2P XQ2P} $cell]
} -returnCodes error -result {no capacitor C2P in the cell}

# ---- results ------------------------------------------------------------------

test fbsweep-9 {the least phase margin over corners and modes, in both orders} -body {
    set forward [fbsweep::collect $runs $benches $corners $modes]
    set backward [fbsweep::collect [lreverse $runs] $benches $corners $modes]
    list [fbsweep::worst $forward loop pm_deg min $corners $modes] \
         [fbsweep::worst $backward loop pm_deg min [lreverse $corners] [lreverse $modes]]
} -result {{59.5 slow_hot 0} {59.5 slow_hot 0}}

test fbsweep-10 {the greatest load and on-resistance, in both orders} -body {
    set data [fbsweep::collect $runs $benches $corners $modes]
    list [fbsweep::worst $data fbsw csum_ff max $corners $modes] \
         [fbsweep::worst $data fbsw csum_ff max [lreverse $corners] $modes] \
         [fbsweep::worst $data fbsw ron2_ohm max $corners {0 1}] \
         [fbsweep::worst $data fbsw ron2_ohm max $corners {1 0}]
} -result {{510 slow_hot 0} {510 slow_hot 0} {231 slow_hot 1} {231 slow_hot 1}}

test fbsweep-11 {the edges, each corner over typ, times the trim} -body {
    set data [fbsweep::collect $runs $benches $corners $modes]
    set edges [fbsweep::edges $data $corners $modes 0.970]
    lmap mode $modes { lmap value [dict get $edges $mode] { format %.5f $value } }
} -result {{0.79184 0.97000} {0.79000 0.97000} {0.79882 0.97000}}

test fbsweep-12 {the row names each worst with its corner and mode in MHz} -body {
    set data [fbsweep::collect $runs $benches $corners $modes]
    fbsweep::row $data 80 160 $corners $modes
} -result {80 160 {59.5 (slow_hot, 10)} {66.8 (typ, 10)} {0.792 to 0.970} {0.790 to 0.970} {0.799 to 0.970} {231 (slow_hot)} {115 (slow_hot)} {510 (slow_hot, 10)} meets}

test fbsweep-13 {a margin under 55 deg or an edge outside the window misses} -body {
    set low [dict get [corners::parse [string map {pm_deg=59.5 pm_deg=54.9} $output]] runs]
    set wide [dict get [corners::parse [string map {edge_ratio=0.8\n edge_ratio=0.75\n} $output]] runs]
    set low [fbsweep::collect $low $benches $corners $modes]
    set wide [fbsweep::collect $wide $benches $corners $modes]
    list [lindex [fbsweep::row $low 80 160 $corners $modes] end] [lindex [fbsweep::row $wide 80 160 $corners $modes] end]
} -result {misses misses}

test fbsweep-14 {a corner and mode with no run fails} -body {
    set cut [regsub -line {^zt slow_hot bw=1.0: .*$} $output {}]
    fbsweep::collect [dict get [corners::parse $cut] runs] $benches $corners $modes
} -returnCodes error -result {zt: no run at slow_hot in mode 1}

test fbsweep-15 {a run that failed fails the width} -body {
    set bad [string map {"fbsw slow_hot bw=2.0: csum_ff=175" "fbsw slow_hot bw=2.0: ngspice: Error: no such vector"} $output]
    fbsweep::collect [dict get [corners::parse $bad] runs] $benches $corners $modes
} -returnCodes error -match glob -result {fbsw slow_hot bw=2.0 gave no figures*}

test fbsweep-16 {a garbled figure leaves its run unread, which fails the width} -body {
    set bad [string map {"pm_deg=63.0" "pm_deg=6x"} $output]
    fbsweep::collect [dict get [corners::parse $bad] runs] $benches $corners $modes
} -returnCodes error -result {loop: no run at typ in mode 1}

test fbsweep-17 {a run without the figure fails} -body {
    set bad [string map {"ron4_ohm=115" "ron9_ohm=115"} $output]
    set data [fbsweep::collect [dict get [corners::parse $bad] runs] $benches $corners $modes]
    fbsweep::worst $data fbsw ron4_ohm max $corners 0
} -returnCodes error -result {fbsw at slow_hot in mode 0 printed no ron4_ohm}

test fbsweep-18 {the edges need typ} -body {
    set data [fbsweep::collect $runs $benches $corners $modes]
    fbsweep::edges $data slow_hot $modes 0.970
} -returnCodes error -result {the edge spread needs the typ corner}

test fbsweep-19 {a mode labelled without decimals, as a row's own values print it, is read alike} -body {
    set plain [dict get [corners::parse [string map {bw=0.0 bw=0 bw=1.0 bw=1 bw=2.0 bw=2} $output]] runs]
    fbsweep::worst [fbsweep::collect $plain $benches $corners $modes] loop pm_deg min $corners $modes
} -result {59.5 slow_hot 0}

cleanupTests
