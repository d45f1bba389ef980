# ----------------------------------------------------------------------------
# views.test: tcltest suite of scripts/views.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts views.tcl]
set cases [file join $root tests cases views]

# ---- row lines ------------------------------------------------------------------

test views-1 {a row line gives its value, unit, limit and place} -body {
    set row [views::row {    row bandwidth, met on the schematic: 0.76835 x nominal (at least 0.75, at most 1.25) at ff_hot_lv_wcs bw=2; 9 values from 0.76835 to 1.2207}]
    lmap key {value unit limit where count low high} { dict get $row $key }
} -result {0.76835 {x nominal} {at least 0.75, at most 1.25} {ff_hot_lv_wcs bw=2} 9 0.76835 1.2207}

test views-2 {a missed row keeps its verdict and its range without the count outside} -body {
    set row [views::row {    row ota_gain_modes, missed on the schematic: 24.8091 dB (at least 30) at slow_hot bw=2; 8 values from 24.809 to 35.727, 4 outside}]
    list [dict get $row verdict] [dict get $row high] [views::cell $row]
} -result {missed 35.727 {24.8091 (slow_hot bw=2), missed}}

test views-2b {a row line without a view in its verdict reads alike} -body {
    dict get [views::row {    row bias_ratio, met: 0.5879 % (at most 3) at slow_cold; 4 values from 0.3702 to 0.5879}] value
} -result 0.5879

test views-3 {a row of samples keeps its place} -body {
    dict get [views::row {    row resid_offset, met on the schematic: 4.86 mV (at most 20) at typ sample 7; 96 values from 0.01 to 4.86}] where
} -result {typ sample 7}

test views-3b {a row signoff could not measure keeps its reason, and shows it in the table} -body {
    set row [views::row {    row model_zt, not measured: 1 of 4 runs gave no value: at slow_hot, the command of bench model exited with 1}]
    list [dict get $row verdict] [views::cell $row] [views::range $row]
} -result {{not measured} {not measured: 1 of 4 runs gave no value: at slow_hot, the command of bench model exited with 1} -}

test views-4 {a line that is not a row line fails} -body {
    views::row {    row loop_pm, met: somewhere}
} -returnCodes error -match glob -result {not a row line:*}

# ---- folders and the table ------------------------------------------------------

test views-5 {both views of each row side by side, the schematic first} -body {
    lrange [views::table [list [views::folder $cases/extracted] [views::folder $cases/schematic]]] 2 end
} -result {{| loop_pm | at least 55 deg | 56.1 (slow_cold) | 57.5752 (slow_cold) | 56.1 to 59.4 | 57.575 to 61.64 |} {| ota_gain_modes | at least 30 dB | 25.9 (slow_hot bw=2), missed | 24.8091 (slow_hot bw=2), missed | 25.9 to 37.1 | 24.809 to 35.727 |}}

test views-6 {a garbled value fails the folder} -body {
    views::folder $cases/garbled
} -returnCodes error -match glob -result {not a number in:*}

test views-7 {a row with no schematic run fails, in either order} -body {
    list [catch {views::table [list [views::folder $cases/extracted] [views::folder $cases/lacking]]} one] $one \
         [catch {views::table [list [views::folder $cases/lacking] [views::folder $cases/extracted]]} two] $two
} -result {1 {row ota_gain_modes has no schematic run} 1 {row ota_gain_modes has no extracted run}}

test views-7b {a row that an earlier pair holds is not repeated} -body {
    set e [views::folder $cases/extracted]
    set s [views::folder $cases/schematic]
    llength [lsearch -all [views::table [list $e $s $e $s]] "| loop_pm *"]
} -result 1

test views-8 {a folder with no tables fails} -setup {
    set empty [makeDirectory views_empty]
} -body {
    views::folder $empty
} -cleanup {
    removeDirectory views_empty
} -returnCodes error -match glob -result {no tables in *}

test views-9 {the script writes its table and names its sources} -setup {
    set out [makeFile {} views_out.md]
} -body {
    views::main [list -out $out $cases/extracted $cases/schematic]
    set f [open $out]
    set text [read $f]
    close $f
    list [regexp {2026-12-21 03:38 UTC: loop} $text] [llength [regexp -all -inline {\n\| loop_pm } $text]]
} -cleanup {
    removeFile views_out.md
} -result {1 1} -output "views.tcl: wrote [file join [temporaryDirectory] views_out.md]\n"

test views-10 {an odd count of folders is a usage error} -body {
    views::main [list $cases/extracted]
} -result 2 -errorOutput "usage: views.tcl ?-out FILE? EXTRACTED SCHEMATIC ?EXTRACTED SCHEMATIC ...?\n"

cleanupTests
