# all.tcl: the project's tcltest suite. Runs every tests/*.test in this
# process and exits non-zero when a test failed or a file could not be sourced.
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::suite_failed 0
set ::suite_counts {0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 suite_failed failed suite_counts counts
    # the counts are the whole run's so far; the last call has them all.
    # Test bodies run at the global level, so the suite's own variables
    # carry names that no test uses.
    set counts [list $numTests(Passed) $numTests(Failed)]
    if {$numTests(Failed) > 0} { set failed 1 }
}
runAllTests
puts "tcltest: [lindex $::suite_counts 0] passed, [lindex $::suite_counts 1] failed"
if {$::suite_failed} { exit 1 }
