# ----------------------------------------------------------------------------
# reset.tcl: the trim logic's reset test in Icarus
# ----------------------------------------------------------------------------

namespace eval reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# figure from the testbench's output
proc reset::figure {text} {
    set found [regexp -all -inline -line {^unknown_outputs = (\S*)\s*$} $text]
    if {[llength $found] == 0} {
        error "reset.tcl: the testbench printed no unknown_outputs"
    }
    if {[llength $found] > 2} {
        error "reset.tcl: the testbench printed unknown_outputs more than once"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "reset.tcl: unknown_outputs is not a count: '$value'"
    }
    return [scan $value %d]
}

# one tool, its output kept
proc reset::run {log args} {
    set code [catch {exec {*}$args 2>@1} output]
    puts $log $output
    if {$code} {
        error "reset.tcl: [lindex $args 0] failed: $output"
    }
    return $output
}

proc reset::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build reset]
    }
    file mkdir $folder
    set image [file join $folder reset_tb.vvp]
    file delete $image

    set log [open [file join $folder reset.log] w]
    try {
        run $log iverilog -g2012 -o $image \
            [file join $root benches reset_tb.sv] [file join $root rtl britia_sar.sv]
        set output [run $log vvp -n $image]
    } finally {
        close $log
    }

    set count [figure $output]
    puts "unknown_outputs = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main} message]} {
        puts stderr $message
        exit 1
    }
}
