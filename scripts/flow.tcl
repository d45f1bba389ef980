# ----------------------------------------------------------------------------
# flow.tcl: britia_sar through ORFS, violations and slacks
# ----------------------------------------------------------------------------

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the platform's SLOW_LIB_FILES and FAST_LIB_FILES
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable design britia_sar
}

# ---- report readers --------------------------------------------------------

proc flow::lastcount {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "flow.tcl: no $what in the report"
    }
    set value [lindex $found end]
    if {![string is digit -strict $value]} {
        error "flow.tcl: $what is not a count: '$value'"
    }
    return [scan $value %d]
}

# The route log's last count is the router's verdict; the DRC report must
# list exactly as many markers.
proc flow::route_violations {log report} {
    set count [lastcount $log {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} "detailed-route violation count"]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed == 0 && [string trim $report] ne ""} {
        error "flow.tcl: the DRC report lists no violation but is not empty"
    }
    if {$listed != $count} {
        error "flow.tcl: the route log counts $count violations, its DRC report lists $listed"
    }
    return $count
}

# check_antennas after detailed routing, its last report in the route log
proc flow::antenna_violations {log} {
    set nets [lastcount $log {ANT-0002\]\s+Found (\S+?) net violations\.?\s*$} "antenna net violation count"]
    set pins [lastcount $log {ANT-0001\]\s+Found (\S+?) pin violations\.?\s*$} "antenna pin violation count"]
    return [expr {max($nets, $pins)}]
}

# worst setup (max) or hold (min) slack in ns from report_worst_slack
proc flow::worst_slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "flow.tcl: no worst $kind slack in the timing report"
    }
    if {[llength $found] > 2} {
        error "flow.tcl: worst $kind slack reported more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "flow.tcl: worst $kind slack is not a number: '$value'"
    }
    return $value
}

# the worse of setup and hold at one corner
proc flow::corner_slack {text} {
    set setup [worst_slack $text max]
    set hold [worst_slack $text min]
    return [expr {min($setup, $hold)}]
}

proc flow::cell_count {text} {
    return [lastcount $text {^cells = (\S+)\s*$} "cell count"]
}

proc flow::area {text} {
    set found [regexp -all -inline -line {^Design area (\S+) um\^2} $text]
    if {[llength $found] == 0} {
        error "flow.tcl: no design area in the timing report"
    }
    set value [lindex $found end]
    if {![string is double -strict $value]} {
        error "flow.tcl: the design area is not a number: '$value'"
    }
    return $value
}

# ---- runs ------------------------------------------------------------------

proc flow::readfile {path} {
    if {![file exists $path]} {
        error "flow.tcl: missing report [file tail $path]"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc flow::run {log args} {
    set code [catch {exec {*}$args >>& $log} message]
    if {$code} {
        error "flow.tcl: [lindex $args 0] failed ($message); see $log"
    }
}

# One Liberty corner a session, with the 5 % derate on the final database.
proc flow::timing_script {results lib} {
    variable root
    return [join [list \
        "read_liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $lib]" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $root flow britia_sar.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_checks -path_delay max -group_path_count 3" \
        "report_checks -path_delay min -group_path_count 3" \
        "report_worst_slack -max -digits 3" \
        "report_worst_slack -min -digits 3" \
        "report_design_area" \
        "set cells 0" \
        "foreach inst \[\[ord::get_db_block\] getInsts\] \{" \
        "    if \{!\[string match sg13g2_fill* \[\[\$inst getMaster\] getName\]\]\} \{ incr cells \}" \
        "\}" \
        "puts \"cells = \$cells\"" \
        ] \n]\n
}

proc flow::main {} {
    variable root
    variable corners
    variable design
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
        file delete -force $work
    }
    file mkdir $work
    set started [clock seconds]

    # stock flow
    set log [file join $work flow.log]
    run $log make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work BRITIA_ROOT=$root NUM_CORES=2
    set results [file join $work results ihp-sg13g2 $design base]
    set reports [file join $work reports ihp-sg13g2 $design base]
    set logs [file join $work logs ihp-sg13g2 $design base]

    # violations
    set routelog [readfile [file join $logs 5_2_route.log]]
    set drc [readfile [file join $reports 5_route_drc.rpt]]
    set violations [expr {[route_violations $routelog $drc] + [antenna_violations $routelog]}]

    # slack at each corner
    set slack [dict create]
    foreach {corner lib} $corners {
        set script [file join $work timing_$corner.tcl]
        set f [open $script w]
        puts -nonewline $f [timing_script $results $lib]
        close $f
        set report [file join $work timing_$corner.log]
        file delete $report
        run $report openroad -no_init -exit $script
        set text [readfile $report]
        dict set slack $corner [corner_slack $text]
    }

    puts "violations = $violations"
    puts "slack_slow_ns = [dict get $slack slow]"
    puts "slack_fast_ns = [dict get $slack fast]"
    puts "cells = [cell_count $text]"
    puts "area_um2 = [area $text]"
    puts "run_s = [expr {[clock seconds] - $started}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
