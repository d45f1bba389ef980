# ----------------------------------------------------------------------------
# corners.test: tcltest suite of scripts/corners.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corners.tcl]
set f [open [file join $root tests cases sim_output.txt]]
set text [read $f]
close $f
set parsed [corners::parse $text]

test corners-1 {a run's figures are read as numbers} -body {
    set run [lindex [dict get $parsed runs] 0]
    list [lindex $run 0] [lindex $run 1] [dict get [lindex $run 2] span_mv] [lindex $run 3]
} -result {span typ 95.304 {}}

test corners-2 {a run that failed is kept as a failure with its reason} -body {
    set run [lindex [dict get $parsed runs] 1]
    list [lindex $run 1] [dict size [lindex $run 2]] [string match "ngspice: Error*" [lindex $run 3]]
} -result {slow_cold 0 1}

test corners-3 {a line whose value is not a number is listed as unread, not dropped} -body {
    dict get $parsed unread
} -result {{span slow_hot: vout_c0_mv=105.74, span_mv=abc}}

test corners-4 {row and summary lines are not taken for runs} -body {
    llength [dict get $parsed runs]
} -result 4

test corners-5 {the table marks a corner with no run as missing, and the unread line} -body {
    set rows [corners::table span $parsed {typ slow_cold slow_hot fast_cold}]
    list [llength [lsearch -all $rows "| fast_cold *missing*"]] \
         [llength [lsearch -all $rows "| slow_hot *missing*"]] \
         [llength [lsearch -all $rows "| unread *"]]
} -result {1 1 1}

test corners-6 {the table keeps the failed corner with its reason} -body {
    set rows [corners::table span $parsed {typ slow_cold slow_hot fast_cold}]
    llength [lsearch -all $rows "| slow_cold *ngspice: Error*"]
} -result 1

test corners-7 {the CSV has one line a figure and one for each failure} -body {
    set lines [corners::csv span $parsed]
    list [llength $lines] [lindex $lines 1] [string match "slow_cold,,,*" [lindex $lines end]]
} -result {9 typ,vout_c0_mv,95.304, 1}

test corners-8 {no bench: usage and exit code 2} -body {
    corners::main {}
} -result 2 -errorOutput "usage: corners.tcl ?-config FILE? ?-corners A,B? ?-samples N? ?-jobs N? ?-out DIR? ?-schematic? BENCH ?BENCH ...?\n"

test corners-9 {a sample count that is not a count is refused} -body {
    corners::main {-samples many span}
} -result 2 -errorOutput "corners.tcl: -samples takes a count, not 'many'\n"

test corners-9b {-schematic asks signoff for the schematics, and only then} -body {
    list [lrange [corners::command c.toml {span zt} {typ slow_hot} 0 2 1] end-2 end] \
         [lsearch [corners::command c.toml {span zt} {typ slow_hot} 0 2 0] --schematic] \
         [lrange [corners::command c.toml {span zt} {typ slow_hot} 8 2 0] 2 end]
} -result {{--out build/corners/runs --schematic} -1 {c.toml span zt --corner typ,slow_hot --samples 8 -j 2 --out build/corners/runs}}

test corners-9c {each output folder has its own run folder} -body {
    list [lindex [corners::command c.toml span typ 0 2 0 runs/crossed] end] \
         [lindex [corners::command c.toml span typ 0 2 1 runs/schematic/] end-1]
} -result {build/corners/runs_crossed build/corners/runs_schematic}

test corners-10 {a configuration signoff can't read: exit code 1, no table} -setup {
    set out [makeDirectory corners_out]
} -body {
    set code [corners::main [list -config [file join $root tests cases nokit_corner.toml] -out $out span]]
    list $code [file exists [file join $out span.md]]
} -cleanup {
    removeDirectory corners_out
} -result {1 0} -match glob -errorOutput "corners.tcl: signoff could not run:*"

test corners-11 {a shortened line takes all its figures from the run's log} -body {
    set done [corners::complete $parsed [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 2]
    list [lindex $run 1] [dict get [lindex $run 2] resid_mv] [dict get [lindex $run 2] done_us] \
        [dict get [lindex $run 2] dhi1] [lindex $run 3]
} -result {typ 2.0762 1.3532 1.000000e+00 {}}

test corners-12 {a shortened line with no log becomes a failure, not a short row} -body {
    set done [corners::complete $parsed [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 3]
    list [lindex $run 1] [dict size [lindex $run 2]] [string match "figures cut short and no log*" [lindex $run 3]]
} -result {slow_cold 0 1}

test corners-25 {a command bench's shortened line takes its figures from command.log} -body {
    set short [corners::parse "headroom typ: vin_cm=0.674, hr_m1p_mv=97.46 and 2 more"]
    set done [corners::complete $short [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 0]
    list [dict get [lindex $run 2] hr_m1p_mv] [dict get [lindex $run 2] ota_headroom_mv] [lindex $run 3]
} -result {97.46 94.14 {}}

test corners-28 {a shortened line of a row's mode takes its figures from the mode's folder} -body {
    set short [corners::parse "headroom typ bw=2: vin_cm=0.674, hr_m1p_mv=97.12 and 2 more"]
    set done [corners::complete $short [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 0]
    list [lindex $run 1] [dict get [lindex $run 2] hr_m1p_mv] [dict get [lindex $run 2] ota_headroom_mv] [lindex $run 3]
} -result {{typ bw=2} 97.12 93.88 {}}

test corners-29 {a deck's shortened line takes the figures of its post script from post.log too} -body {
    set short [corners::parse "modes typ: done_us=1.3532, mode_settle_us=0.073 and 2 more"]
    set done [corners::complete $short [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 0]
    list [dict get [lindex $run 2] done_us] [dict get [lindex $run 2] mode_offset_mv] [lindex $run 3]
} -result {1.3532 1.5282 {}}

test corners-30 {a post script's figure missing from every log is a failure, not a blank} -body {
    set short [corners::parse "modes slow_hot: done_us=1.3532, mode_settle_us=0.09 and 2 more"]
    set done [corners::complete $short [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 0]
    list [lindex $run 2] [string match "*lack printed figures: mode_settle_us" [lindex $run 3]]
} -result {{} 1}

test corners-26 {a mismatch line becomes one run a sample, in the samples' order, from their logs} -body {
    set line "trim typ mismatch: pre_mv=-4.0297..0.5(sigma 2.3), resid_mv=1.4663..4.0118(sigma 1.8), done_us=1.3532..1.3532(sigma 0)"
    set done [corners::complete [corners::parse $line] [file join $root tests cases simdir]]
    lmap run [dict get $done runs] {
        list [lindex $run 1] [expr {[dict exists [lindex $run 2] resid_mv] ? [dict get [lindex $run 2] resid_mv] : "-"}] \
            [string match "*lacks figures: resid_mv done_us" [lindex $run 3]]
    }
} -result {{{typ sample 1} 1.46631 0} {{typ sample 2} 4.01184 0} {{typ sample 10} - 1}}

test corners-27 {a mismatch line with no sample folders is a failure, not an empty table} -body {
    set done [corners::complete [corners::parse "span typ mismatch: span_mv=96..97(sigma 0.3)"] [file join $root tests cases simdir]]
    set run [lindex [dict get $done runs] 0]
    list [lindex $run 1] [string match "no sample logs*" [lindex $run 3]]
} -result {{typ mismatch} 1}

# ---- corners of a configuration ------------------------------------------

test corners-13 {a configuration's corners, an include's first} -body {
    dict get [corners::config tests/cases/corners_more.toml $root] corners
} -result {base_slow base_fast more_typ}

test corners-14 {rows map to the bench of their figure, through an include} -body {
    dict get [corners::config tests/cases/corners_more.toml $root] rows
} -result {dac_span span}

test corners-15 {the locked configuration's four corners come through its include} -body {
    dict get [corners::config signoff/britia.toml $root] corners
} -result {typ slow_cold slow_hot fast_cold}

test corners-16 {a configuration that is not there is an error} -body {
    corners::config tests/cases/no_such_file.toml $root
} -returnCodes error -result {no configuration tests/cases/no_such_file.toml}

test corners-17 {an include that is not there is an error} -body {
    corners::config tests/cases/corners_lost.toml $root
} -returnCodes error -result {no configuration tests/cases/no_such_file.toml}

test corners-18 {a configuration without corners is an error} -body {
    corners::config tests/cases/nokit.toml $root
} -returnCodes error -result {no [[corner]] in tests/cases/nokit.toml or its includes}

test corners-19 {a corner without a name is an error} -body {
    corners::config tests/cases/corners_unnamed.toml $root
} -returnCodes error -result {tests/cases/corners_unnamed.toml: a [[corner]] has no name}

test corners-20 {a corner-less configuration stops the sweep with exit code 2} -body {
    corners::main [list -config [file join $root tests cases nokit.toml] span]
} -result 2 -match glob -errorOutput "corners.tcl: no *corner* in */tests/cases/nokit.toml or its includes\n"

test corners-21 {a corner that the configuration lacks is refused} -body {
    corners::main [list -config [file join $root tests cases corners_more.toml] -corners more_typ,nokit_corner span]
} -result 2 -match glob -errorOutput "corners.tcl: no corner nokit_corner in *"

test corners-22 {a job count that is not a count is refused} -body {
    corners::main {-jobs 0 span}
} -result 2 -errorOutput "corners.tcl: -jobs takes a count of at least 1, not '0'\n"

test corners-23 {an array of strings gives each, a string the first only} -body {
    list [corners::strings {["a.toml", 'b.toml'] # "c"}] [corners::strings {"a" # "b"}] [corners::strings {12}]
} -result {{a.toml b.toml} a {}}

test corners-24 {the table ends with the lines signoff printed for its own rows} -body {
    set rows [corners::table span $parsed {typ slow_cold slow_hot fast_cold} {dac_span span noise noise}]
    list [llength [lsearch -all $rows "    row dac_span, met*"]] [llength [lsearch -all $rows "*row noise*"]] \
        [llength [lsearch -all [corners::table noise $parsed {} {dac_span span}] "*row dac_span*"]]
} -result {1 0 0}

cleanupTests
