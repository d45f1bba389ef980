#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# benchtime.tcl: seconds of each bench in a sign-off run
# ----------------------------------------------------------------------------
#
#   tclsh scripts/benchtime.tcl build/signoff/NAME
#
# signoff runs each bench once for each corner, sample and `at` value in a
# folder of its own, spec/BENCH/LABEL/ (typ, slow_hot_sample_3, typ_bw_1),
# and a planted fault reruns its row in faults/FAULT/run/spec/BENCH/LABEL/.
# A run's figure is its wall time from file times: from cells.spice, the
# first file signoff writes in the folder, to the last write of the run's
# logs (run.log of ngspice, post.log of a deck's post script, command.log of
# a command bench). Each run is one ngspice thread (signoff sets
# num_threads=1) and one worker, so on a machine with a core for each worker
# the wall seconds are the run's CPU seconds; with fewer cores they are more.
# The script prints each bench's runs and seconds, the faults' reruns apart,
# and the total; a run folder without cells.spice or without a log is an
# error (exit 1).

namespace eval benchtime {
    variable logs {run.log post.log command.log}
}

# The wall seconds of one run folder.
proc benchtime::seconds {folder} {
    variable logs
    set start [file join $folder cells.spice]
    if {![file isfile $start]} { error "$folder: no cells.spice, so no start time" }
    set end {}
    foreach log $logs {
        set path [file join $folder $log]
        if {[file isfile $path]} { lappend end [file mtime $path] }
    }
    if {![llength $end]} { error "$folder: no [join $logs {, }], so no end time" }
    set seconds [expr {[tcl::mathfunc::max {*}$end] - [file mtime $start]}]
    if {$seconds < 0} { error "$folder: its log is older than its cells.spice" }
    return $seconds
}

# The runs under one spec folder, as {bench label seconds}.
proc benchtime::runs {spec} {
    set runs {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set labels [lsort [glob -nocomplain -types d -directory $bench *]]
        if {![llength $labels]} { error "$bench: no run folder" }
        foreach label $labels {
            lappend runs [list [file tail $bench] [file tail $label] [seconds $label]]
        }
    }
    return $runs
}

# The totals of RUNS by bench, as a dict bench -> {runs seconds}.
proc benchtime::sums {runs} {
    set sums [dict create]
    foreach run $runs {
        lassign $run bench - seconds
        if {![dict exists $sums $bench]} { dict set sums $bench {0 0} }
        lassign [dict get $sums $bench] count total
        dict set sums $bench [list [incr count] [expr {$total + $seconds}]]
    }
    return $sums
}

# Every run of a sign-off folder: its own spec runs, and each fault's.
# Returns a dict: spec, the runs; faults, fault -> its runs.
proc benchtime::collect {root} {
    set spec [file join $root spec]
    if {![file isdirectory $spec]} { error "$root: no spec folder" }
    set own [runs $spec]
    if {![llength $own]} { error "$spec: no bench folder" }
    set faults [dict create]
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $root faults] *]] {
        set folder [file join $fault run spec]
        if {[file isdirectory $folder]} {
            dict set faults [file tail $fault] [runs $folder]
        }
    }
    return [dict create spec $own faults $faults]
}

# The table, as lines: each bench by its seconds, largest first, then the
# faults' reruns and the total.
proc benchtime::table {collected} {
    set sums [sums [dict get $collected spec]]
    set total 0
    dict for {bench entry} $sums { set total [expr {$total + [lindex $entry 1]}] }
    set lines [list [format "%-24s %6s %9s %6s" bench runs seconds share] [string repeat - 48]]
    set order {}
    foreach bench [lsort [dict keys $sums]] { lappend order [list $bench [lindex [dict get $sums $bench] 1]] }
    foreach entry [lsort -decreasing -integer -index 1 $order] {
        set bench [lindex $entry 0]
        lassign [dict get $sums $bench] count seconds
        set share [expr {$total > 0 ? 100.0 * $seconds / $total : 0.0}]
        lappend lines [format "%-24s %6d %9d %5.1f%%" $bench $count $seconds $share]
    }
    set all $total
    dict for {fault runs} [dict get $collected faults] {
        set fault_sums [sums $runs]
        set count 0
        set seconds 0
        dict for {bench entry} $fault_sums {
            incr count [lindex $entry 0]
            incr seconds [lindex $entry 1]
        }
        lappend lines [format "%-24s %6d %9d" "fault $fault" $count $seconds]
        incr all $seconds
    }
    lappend lines [string repeat - 48] [format "%-24s %6s %9d" total "" $all]
    return $lines
}

proc benchtime::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: benchtime.tcl build/signoff/NAME"
        return 2
    }
    set root [lindex $argv 0]
    if {[catch {table [collect $root]} lines]} {
        puts stderr "benchtime: $lines"
        return 1
    }
    puts "Wall seconds of each run of [file tail $root], from its files' times, summed by bench:"
    puts [join $lines \n]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "benchtime.tcl"} {
    exit [benchtime::main $argv]
}
