# ----------------------------------------------------------------------------
# benchtime.test: each bench's seconds from a sign-off run's folders
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benchtime.tcl]
set cases [file join $root tests cases]
set runcase [file join $cases benchtime_run]

# File times of the run case, in seconds after a start: a run's cells.spice
# at START, run.sp a second later, each log at its end.
proc stamp {folder start ends} {
    set base 1700000000
    file mtime [file join $folder cells.spice] [expr {$base + $start}]
    foreach path [glob -nocomplain -directory $folder *.sp *.spice] {
        if {[file tail $path] ne "cells.spice"} { file mtime $path [expr {$base + $start + 1}] }
    }
    foreach {log end} $ends {
        file mtime [file join $folder $log] [expr {$base + $end}]
    }
}

# trim 200 s and 150 s, modes 100 s of ngspice and 20 s of its post script,
# model 90 s, and a fault's two reruns of span, 10 s and 12 s
proc stamp_run {trim1 trim2} {
    set run $::runcase
    stamp [file join $run spec trim typ_sample_1] 0 [list run.log $trim1]
    stamp [file join $run spec trim typ_sample_2] 0 [list run.log $trim2]
    stamp [file join $run spec modes typ] 10 {run.log 110 post.log 130}
    stamp [file join $run spec model typ] 20 {command.log 110}
    stamp [file join $run faults dac_msb_swapped run spec span typ] 300 {run.log 310}
    stamp [file join $run faults dac_msb_swapped run spec span slow_cold] 300 {run.log 312}
}

# ---- runs --------------------------------------------------------------------

test benchtime-1 {each run's seconds, from cells.spice to its last log} -setup {
    stamp_run 200 150
} -body {
    lmap run [dict get [benchtime::collect $runcase] spec] { lrange $run 0 2 }
} -result {{model typ 90} {modes typ 120} {trim typ_sample_1 200} {trim typ_sample_2 150}}

test benchtime-2 {the table: benches by seconds, the fault's reruns, the total} -setup {
    stamp_run 200 150
} -body {
    benchtime::table [benchtime::collect $runcase]
} -result [list \
    "bench                      runs   seconds  share" \
    [string repeat - 48] \
    "trim                          2       350  62.5%" \
    "modes                         1       120  21.4%" \
    "model                         1        90  16.1%" \
    "fault dac_msb_swapped         2        22" \
    [string repeat - 48] \
    "total                                 582"]

test benchtime-3 {the largest bench comes first whichever its name} -setup {
    stamp_run 20 10
} -body {
    lmap line [lrange [benchtime::table [benchtime::collect $runcase]] 2 4] { lindex $line 0 }
} -result {modes model trim}

test benchtime-4 {the main script prints the table and exits 0} -setup {
    stamp_run 200 150
} -body {
    set output [exec tclsh [file join $root scripts benchtime.tcl] $runcase]
    list [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result [list "Wall seconds of each run of benchtime_run, from its files' times, summed by bench:" \
               "total                                 582"]

# ---- folders that can't be read -------------------------------------------------

test benchtime-5 {a run with no log, no cells.spice, a bench with no run, no spec folder} -body {
    set found {}
    foreach {name pattern} {
        benchtime_nolog    {*benchtime_nolog/spec/trim/typ: no run.log, post.log, command.log, so no end time}
        benchtime_nocells  {*benchtime_nocells/spec/trim/typ: no cells.spice, so no start time}
        benchtime_empty    {*benchtime_empty/spec/trim: no run folder}
        benchtime_none     {*benchtime_none: no spec folder}
    } {
        lappend found [catch {benchtime::collect [file join $cases $name]} message] [string match $pattern $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test benchtime-6 {a log older than its run's start fails} -setup {
    stamp_run 200 150
    stamp [file join $runcase spec model typ] 200 {command.log 110}
} -body {
    catch {benchtime::collect $runcase} message
    string match "*spec/model/typ: its log is older than its cells.spice" $message
} -cleanup {
    stamp_run 200 150
} -result 1

test benchtime-7 {the main script exits 1 on a folder it can't read, 2 without one} -body {
    set script [file join $root scripts benchtime.tcl]
    list [catch {exec tclsh $script [file join $cases benchtime_nolog]} message] \
         [string match "benchtime: *no end time*" $message] \
         [catch {exec tclsh $script} usage] [string match "usage: *" $usage]
} -result {1 1 1 1}

cleanupTests
