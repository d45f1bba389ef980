# ----------------------------------------------------------------------------
# plots.test: tcltest suite of scripts/plots.tcl
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}
proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

# ---- wrdata columns ---------------------------------------------------------

test plots-1 {the scale and the named columns are read as numbers} -body {
    set data [plots::columns [case plots_ac.txt] {adb aph}]
    list [lsort [dict keys $data]] [dict get $data adb] [lindex [dict get $data aph] 1]
} -result {{adb aph frequency} {4.0000000000e+01 3.0000000000e+01 1.0000000000e+01} 9.0000000000e+01}

test plots-2 {a missing file fails} -body {
    plots::columns [case plots_none.txt] {adb}
} -returnCodes error -match glob -result "no file *plots_none.txt"

test plots-3 {a column that is not there fails} -body {
    plots::columns [case plots_ac.txt] {adb zt_db}
} -returnCodes error -match glob -result "*: no column zt_db"

test plots-4 {a complex vector (two columns under one name) is refused} -body {
    plots::columns [case plots_ac_complex.txt] {adb aph}
} -returnCodes error -match glob -result "*: aph is complex (two columns)"

test plots-5 {nan fails with its line} -body {
    plots::columns [case plots_ac_nan.txt] {adb aph}
} -returnCodes error -match glob -result "*plots_ac_nan.txt:3: 'nan' is not a number"

test plots-6 {a short row fails} -body {
    plots::columns [case plots_ac_short.txt] {adb aph}
} -returnCodes error -match glob -result "*plots_ac_short.txt:3: 2 values, not 3"

test plots-7 {a scale that does not rise fails} -setup {
    set path [makeFile " frequency adb\n 1e6 1\n 1e7 2\n 1e7 3" plots_repeat.txt]
} -body {
    plots::columns $path {adb}
} -cleanup {
    removeFile plots_repeat.txt
} -returnCodes error -match glob -result "*: frequency does not rise at 1e7"

# ---- values on a curve ------------------------------------------------------

test plots-8 {interpolation is linear in log frequency} -body {
    set xs {1e6 1e7 1e8}
    set ys {0 10 30}
    list [near [plots::at $xs $ys [expr {10**6.5}]] 5.0] \
         [near [plots::at $xs $ys 2e6] [expr {10*log10(2)}]] \
         [near [plots::at $xs $ys 1e7] 10.0] \
         [near [plots::at $xs $ys 3e7] [expr {10 + 20*log10(3)}]]
} -result {1 1 1 1}

test plots-9 {a frequency outside the curve fails} -body {
    plots::at {1e6 1e7} {0 10} 2e7
} -returnCodes error -result "2e7 lies outside the curve, 1e6 to 1e7"

test plots-10 {the -3 dB edge is found where the curve falls, interpolated} -body {
    set f [plots::falls {1e6 1e7 1e8 1e9} {72 72 69 60} 66]
    near [expr {log10($f)}] [expr {8 + 1/3.0}]
} -result 1

test plots-11 {a curve that rises through the level is not an edge} -body {
    plots::falls {1e6 1e7 1e8} {60 69 72} 66
} -returnCodes error -result "the curve never falls through 66"

# ---- trim sequence ----------------------------------------------------------

test plots-12 {codes held 20 ns or more, in order; a glitch inside a code and one mid-edge are dropped} -body {
    set data [plots::columns [case plots_trim.txt] {vdo dac vdone rstn}]
    lmap step [plots::codes [dict get $data time] [dict get $data dac]] {
        list [format %.4g [lindex $step 0]] [lindex $step 1]
    }
} -result {{0 0} {5e-08 32} {7.5e-07 16} {9.5e-07 24} {1.151e-06 28}}

test plots-13 {done rises are found and interpolated, falls are not counted} -body {
    set data [plots::columns [case plots_trim.txt] {vdo dac vdone rstn}]
    lmap t [plots::rises [dict get $data time] [dict get $data vdone]] {
        format %.4g [expr {$t*1e6}]
    }
} -result {1.354 2.25}

# ---- two-tone record --------------------------------------------------------

# iip3_two_corners.csv holds exact lines, x = 20 log10(iin_ua): typ with
# fund = x - 48 and im3 = 3x - 128 (IIP3 40 dBuA, OIP3 -8 dBV) and a last
# row at 31.62 uA bent by -0.5 and +2 dB, 17.5 dB apart; slow_hot with
# fund = x - 47.2 and im3 = 3x - 115.2 (IIP3 34 dBuA), rows falling.

test plots-14 {the record is grouped by corner in the file's order} -body {
    set record [plots::iip3_read [case iip3_two_corners.csv]]
    list [dict keys $record] [llength [dict get $record typ]] [lindex [dict get $record slow_hot] 0]
} -result {{typ slow_hot} 5 {5 -33.2206 -73.2618}}

test plots-15 {intercepts of two corners, the bent row beyond the span left out} -body {
    set record [plots::iip3_read [case iip3_two_corners.csv]]
    set typ [plots::intercept [dict get $record typ]]
    set hot [plots::intercept [dict get $record slow_hot]]
    list [format %.2f [dict get $typ iip3_dbua]] [format %.1f [dict get $typ iip3_ua]] \
         [format %.2f [dict get $typ oip3_dbv]] [dict get $typ rows] \
         [format %.2f [dict get $hot iip3_dbua]] [format %.2f [dict get $hot oip3_dbv]] [dict get $hot rows]
} -result {40.00 100.0 -8.00 4 34.00 -13.20 4}

test plots-16 {the rows' order does not move the intercept} -body {
    set rows [dict get [plots::iip3_read [case iip3_two_corners.csv]] slow_hot]
    set down [plots::intercept $rows]
    set up [plots::intercept [lreverse $rows]]
    near [dict get $down iip3_dbua] [dict get $up iip3_dbua]
} -result 1

test plots-17 {an IM3 column of slope 2 gives no intercept} -body {
    plots::intercept [dict get [plots::iip3_read [case iip3_slope2.csv]] typ]
} -returnCodes error -result "IM3 slope 2.00, not near 3: no intercept"

test plots-18 {one row inside the span gives no intercept} -body {
    plots::intercept [dict get [plots::iip3_read [case iip3_one_row.csv]] typ]
} -returnCodes error -result "fewer than two rows with IM3 30 dB or more below the fundamental"

test plots-19 {a field that is not a number fails with its line} -body {
    plots::iip3_read [case iip3_garbled.csv]
} -returnCodes error -match glob -result "*iip3_garbled.csv:3: 'abc' is not a number"

test plots-23 {comment lines ahead of the header are skipped, and lines still count from the top} -body {
    plots::iip3_read [case iip3_commented.csv]
} -returnCodes error -match glob -result "*iip3_commented.csv:6: 'x' is not a number"

test plots-20 {columns in another order fail on the header} -body {
    plots::iip3_read [case iip3_header.csv]
} -returnCodes error -match glob -result "*: header 'corner,iin_ua,im3_dbv,fund_dbv', not corner,iin_ua,fund_dbv,im3_dbv"

test plots-21 {no record: the plot fails and says so} -body {
    plots::iip3 [case iip3_none.csv] unused.dat unused.png stamp
} -returnCodes error -match glob -result "no *iip3_none.csv (make iip3 writes it), so no IIP3 plot"

test plots-22 {an unknown option: usage and exit code 2} -body {
    plots::main {-fast}
} -result 2 -errorOutput "usage: plots.tcl ?-nosim?\n"

cleanupTests
