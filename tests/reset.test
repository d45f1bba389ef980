# ----------------------------------------------------------------------------
# reset.test: tcltest suite of benches/reset.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches reset.tcl]

proc readcase {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}

test reset-1 {the count is read from the testbench's output} -body {
    reset::figure [readcase reset_two_unknown.txt]
} -result 2

test reset-2 {no figure fails} -body {
    reset::figure "reset_code = 100000\n"
} -returnCodes error -result "reset.tcl: the testbench printed no unknown_outputs"

test reset-3 {a garbled count fails} -body {
    reset::figure [readcase reset_garbled.txt]
} -returnCodes error -result "reset.tcl: unknown_outputs is not a count: '2x'"

test reset-4 {a count printed twice fails} -body {
    reset::figure "unknown_outputs = 0\nunknown_outputs = 1\n"
} -returnCodes error -result "reset.tcl: the testbench printed unknown_outputs more than once"

test reset-5 {a tool that fails raises an error} -setup {
    set log [open [file join [temporaryDirectory] reset-5.log] w]
} -body {
    reset::run $log iverilog -g2012 -o [file join [temporaryDirectory] none.vvp] nofile.sv
} -cleanup {
    close $log
    file delete [file join [temporaryDirectory] reset-5.log]
} -returnCodes error -match glob -result "reset.tcl: iverilog failed: *nofile.sv*"

test reset-6 {the reset test of the RTL as it stands finds no unknown output} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory reset_run]
} -body {
    reset::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory reset_run
} -output "unknown_outputs = 0\n"

cleanupTests
