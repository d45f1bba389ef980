# ----------------------------------------------------------------------------
# model.test: the model bench's response fit and readers
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

# known responses
set known {a0 200.0 fp1 3e6 fp2 40e6 fz 250e6}
proc grid {} {
    set freqs {}
    for {set k 0} {$k <= 100} {incr k} { lappend freqs [expr {1e4 * 10**($k/20.0)}] }
    return $freqs
}
proc synthetic {params {scale 1.0}} {
    lmap f [grid] {
        lassign [fit::ota_response $params $f] re im
        list [expr {$scale*$re}] [expr {$scale*$im}]
    }
}
proc within {result params tolerance} {
    set out {}
    foreach key {a0 fp1 fp2 fz} {
        set error [expr {abs([dict get $result $key] / [dict get $params $key] - 1)}]
        lappend out [expr {$error < $tolerance}]
    }
    return $out
}
set bands {1e4 1e9 1 1e6 2e7 4 5e7 4e8 2}

# ---- the model's equation ---------------------------------------------------

test model-1 {the response is a0 at low frequency and has the pole's and zero's phase} -body {
    lassign [fit::ota_response {a0 100.0 fp1 1e6 fp2 1e12 fz 1e12} 1.0] re0 im0
    lassign [fit::ota_response {a0 100.0 fp1 1e6 fp2 1e12 fz 1e12} 1e6] re1 im1
    lassign [fit::ota_response {a0 100.0 fp1 1e12 fp2 1e12 fz 1e6} 1e6] re2 im2
    list [format %.4f $re0] [format %.2f [expr {hypot($re1, $im1)}]] \
         [format %.2f [expr {atan2($im1, $re1)*180/acos(-1)}]] [format %.2f [expr {atan2($im2, $re2)*180/acos(-1)}]]
} -result {100.0000 70.71 -45.00 45.00}

# ---- weights ----------------------------------------------------------------

test model-2 {a frequency takes the largest weight of its bands, in either order, and 0 outside} -body {
    list [fit::weights {1e3 1e5 5e6 1e8 2e9} $bands] \
         [fit::weights {1e3 1e5 5e6 1e8 2e9} {5e7 4e8 2 1e6 2e7 4 1e4 1e9 1}]
} -result {{0.0 1.0 4.0 2.0 0.0} {0.0 1.0 4.0 2.0 0.0}}

test model-3 {a band list that is not in threes is an error} -body {
    fit::weights {1e6} {1e4 1e9}
} -returnCodes error -result "bands come as fmin fmax weight"

# ---- response fit -----------------------------------------------------------

test model-4 {a known response comes back within 1e-4, weighted or not} -body {
    set freqs [grid]
    set plain [fit::ota $freqs [synthetic $known] [lrepeat [llength $freqs] 1]]
    set weighted [fit::ota $freqs [synthetic $known] [fit::weights $freqs $bands]]
    list [within $plain $known 1e-4] [within $weighted $known 1e-4] [expr {[dict get $weighted rms_db] < 1e-4}]
} -result {{1 1 1 1} {1 1 1 1} 1}

# The OTA's loaded open loop in the 10 MHz mode with every cell as its
# schematic at slow_hot (benches/model.tcl's open_10.txt from `signoff sim
# signoff/britia.toml model --corner slow_hot --samples 0 --schematic` of
# 2026-12-21 07:33 UTC), where the linear start led the descent to a
# shallow minimum with a0 near 3 and an rms error of 0.63.
test model-4b {a response whose linear start misleads still fits from the second start} -body {
    set response [fit::response [file join $cases model_open_10_shallow.txt] h]
    set freqs [dict get $response freqs]
    set fit [fit::ota $freqs [dict get $response responses] [fit::weights $freqs [model::bands 10]]]
    list [expr {[dict get $fit a0] > 190 && [dict get $fit a0] < 210}] [expr {[dict get $fit rms_error] < 0.1}]
} -result {1 1}

test model-5 {a response twice as large doubles a0 and moves nothing else} -body {
    set freqs [grid]
    set result [fit::ota $freqs [synthetic $known 2.0] [fit::weights $freqs $bands]]
    within $result [dict replace $known a0 400.0] 1e-4
} -result {1 1 1 1}

test model-6 {the poles come back lower first whichever way they were given} -body {
    set freqs [grid]
    set swapped {a0 200.0 fp1 40e6 fp2 3e6 fz 250e6}
    set result [fit::ota $freqs [synthetic $swapped] [fit::weights $freqs $bands]]
    within $result $known 1e-4
} -result {1 1 1 1}

test model-7 {a zero below the second pole is found as well} -body {
    set freqs [grid]
    set early {a0 300.0 fp1 2e6 fp2 300e6 fz 60e6}
    within [fit::ota $freqs [synthetic $early] [fit::weights $freqs $bands]] $early 1e-4
} -result {1 1 1 1}

test model-8 {a response of the other sign can't be fitted and fails} -body {
    set freqs [grid]
    fit::ota $freqs [synthetic $known -1.0] [fit::weights $freqs $bands]
} -returnCodes error -match glob -result "the response fit *"

test model-9 {a slight ripple on the response leaves the fit close} -body {
    set freqs [grid]
    set k 0
    set rippled [lmap h [synthetic $known] {
        set factor [expr {1 + 0.01*sin([incr k])}]
        list [expr {$factor*[lindex $h 0]}] [expr {$factor*[lindex $h 1]}]
    }]
    set result [fit::ota $freqs $rippled [fit::weights $freqs $bands]]
    list [within $result $known 0.02] [expr {[dict get $result rms_error] < 0.01}]
} -result {{1 1 1 1} 1}

test model-10 {unequal lists, a NaN and too few weighted points are errors} -body {
    set freqs [grid]
    set response [synthetic $known]
    list [catch {fit::ota [lrange $freqs 1 end] $response [lrepeat 101 1]} a] $a \
         [catch {fit::ota $freqs [lreplace $response 3 3 {nan 0}] [lrepeat 101 1]} b] $b \
         [catch {fit::ota $freqs $response [fit::weights $freqs {1e4 1.5e4 1}]} c] $c
} -result {1 {the fit needs equal lists of frequencies, responses and weights} 1 {not a number in the response: nan} 1 {4 weighted points are too few for four parameters}}

# ---- readers ----------------------------------------------------------------

test model-11 {a wrdata response is read as frequencies and complex pairs} -body {
    set data [fit::response [file join $cases model_open.txt] h]
    list [dict get $data freqs] [lindex [dict get $data responses] 1]
} -result {{1.0000000000e+04 1.0000000000e+06 1.0000000000e+08} {1.9800000000e+02 -5.1000000000e+01}}

test model-12 {a missing file, a missing column, a cut row and a garbled value fail} -body {
    list [catch {fit::response [file join $cases model_open_missing.txt] h} a] [string match "no data file *" $a] \
         [catch {fit::response [file join $cases model_open_renamed.txt] h} b] [string match "* has no column h.re" $b] \
         [catch {fit::response [file join $cases model_open_cut.txt] h} c] [string match "*a row of 2 values, not 3" $c] \
         [catch {fit::response [file join $cases wrdata_garbled.txt] vy} d] [string match "*nan is not a number" $d]
} -result {1 1 1 1 1 1 1 1}

test model-13 {frequencies that do not rise fail} -body {
    fit::response [file join $cases model_open_repeated.txt] h
} -returnCodes error -match glob -result "*the frequencies do not rise at 1.0000000000e+06"

test model-14 {figures are read from a deck's log, and a missing or NaN figure fails} -body {
    set text [ota::load [file join $cases model_log.txt]]
    list [fit::figures $text {zt_ohm vout_reset}] \
         [catch {fit::figures $text {zt_ohm hd3_dbc}} a] $a \
         [catch {fit::figures "" {zt_ohm}} b] $b
} -result {{zt_ohm 3.5560e+03 vout_reset -1.5273e-03} 1 {the deck printed no hd3_dbc} 1 {the deck printed no zt_ohm}}

# ---- parameters from block runs ---------------------------------------------

test model-15 {the loop's share at DC: 1/(1 + (1 + rf/rsrc)/a0)} -body {
    list [format %.6f [fit::loop_share 200 2000 1000]] [format %.6f [fit::loop_share 200 1000 2000]] \
         [catch {fit::loop_share 0 2000 1000}]
} -result {0.985222 0.992556 1}

test model-16 {the unit current from codes 0 and 63, and codes taken the wrong way round fail} -body {
    list [format %.4e [fit::unit_current 0.1 -0.1 2000 1.0]] [format %.4e [fit::unit_current 0.1 -0.1 2000 0.5]] \
         [catch {fit::unit_current -0.1 0.1 2000 1.0} a] $a
} -result {7.9365e-07 1.5873e-06 1 {the output does not fall from code 0 to code 63}}

test model-17 {the offset with the DAC's reset code taken out} -body {
    list [format %.3e [fit::offset -1.5e-3 0.77e-6 2000 1.0]] [format %.3e [fit::offset 1.5e-3 0.77e-6 2000 1.0]] \
         [format %.4e [fit::offset -1.5e-3 0.77e-6 2000 0.5]]
} -result {4.000e-05 3.040e-03 -1.4600e-03}

test model-18 {the cubic moves with the HD3 it must reach, not the other way} -body {
    list [format %.4f [fit::cubic 0.1 -80 -86]] [format %.4f [fit::cubic 0.1 -86 -80]] \
         [catch {fit::cubic 0.1 -80 3} a] $a [catch {fit::cubic 0.1 nan -80}]
} -result {0.0501 0.1995 1 {an HD3 at or above the fundamental} 1}

test model-19 {the error in dB is the same either way round, and a bad value fails} -body {
    list [format %.4f [fit::error_db 3560 3556]] [format %.4f [fit::error_db 3556 3560]] \
         [format %.3f [fit::error_db 7112 3556]] [catch {fit::error_db 0 3556}] [catch {fit::error_db nan 3556}]
} -result {0.0098 0.0098 6.021 1 1}

test model-20 {the largest figure is picked in either order, and a garbled one fails} -body {
    list [fit::largest {zt_err_db_20 0.011 zt_err_db_40 0.034}] [fit::largest {zt_err_db_40 0.034 zt_err_db_20 0.011}] \
         [fit::largest {zt_err_db_20 0.4 zt_err_db_40 0.034}] \
         [catch {fit::largest {zt_err_db_20 nan zt_err_db_40 0.1}} a] $a [catch {fit::largest {}}]
} -result {{zt_err_db_40 0.034} {zt_err_db_40 0.034} {zt_err_db_20 0.4} 1 {zt_err_db_20 is not a number: nan} 1}

# ---- feedback network -------------------------------------------------------

# admittance of rf in parallel with cf in series with rsw, at f
proc network {rf cf rsw f} {
    set w [expr {2*acos(-1)*$f}]
    # j w cf / (1 + j w rsw cf)
    set x [expr {$w*$rsw*$cf}]
    set d [expr {1 + $x*$x}]
    list [expr {1.0/$rf}] [expr {1.0/$rf + $w*$cf*$x/$d}] [expr {$w*$cf/$d}] $f
}
proc rounded {result} {
    list [format %.6g [dict get $result rf]] [format %.6g [dict get $result cf]] [format %.6g [dict get $result rsw]]
}

test model-21 {Rf, Cf and the series resistance come back from a known network} -body {
    list [rounded [fit::feedback {*}[network 2000 4e-12 40 19.9e6]]] \
         [rounded [fit::feedback {*}[network 2000 8e-12 40 19.9e6]]] \
         [rounded [fit::feedback {*}[network 1000 2e-12 0 39.8e6]]]
} -result {{2000 4e-12 40} {2000 8e-12 40} {1000 2e-12 0}}

test model-22 {a conductance at the edge below the low one gives no series resistance} -body {
    lassign [network 2000 2e-12 0 39.8e6] g yre yim f
    set result [fit::feedback $g [expr {$yre - 1e-6}] $yim $f]
    list [format %.4g [dict get $result cf]] [dict get $result rsw]
} -result {2e-12 0.0}

test model-23 {no current, no capacitance or a garbled value fails} -body {
    list [catch {fit::feedback 0 5e-4 5e-4 1e7} a] $a \
         [catch {fit::feedback 5e-4 5e-4 -5e-4 1e7} b] $b \
         [catch {fit::feedback 5e-4 nan 5e-4 1e7} c] $c
} -result {1 {the feedback network conducts no current at a low frequency} 1 {the feedback network is not capacitive at 1e7 Hz} 1 {not a number: nan}}

# ---- input admittance -------------------------------------------------------

# j w (cin + cc (1 + H)) on the grid, for the known response
proc admittance {cin cc} {
    lmap f [grid] h [synthetic $::known] {
        lassign $h hr hi
        set w [expr {2*acos(-1)*$f}]
        list [expr {-$w*$cc*$hi}] [expr {$w*($cin + $cc*(1 + $hr))}]
    }
}
proc capacitances {result} {
    list [format %.4g [dict get $result cin]] [format %.4g [dict get $result cc]]
}

test model-24 {input capacitance and coupling come back, each on its own and together} -body {
    set freqs [grid]
    set h [synthetic $known]
    list [capacitances [fit::input $freqs $h [admittance 1.2e-12 90e-15] 1e6 4e7 2000 4e-12]] \
         [capacitances [fit::input $freqs $h [admittance 2.4e-12 90e-15] 1e6 4e7 2000 4e-12]] \
         [capacitances [fit::input $freqs $h [admittance 1.2e-12 180e-15] 1e6 4e7 2000 4e-12]]
} -result {{1.2e-12 9e-14} {2.4e-12 9e-14} {1.2e-12 1.8e-13}}

test model-25 {unequal lists, a NaN and a band without enough points fail} -body {
    set freqs [grid]
    set h [synthetic $known]
    set y [admittance 1.2e-12 90e-15]
    list [catch {fit::input [lrange $freqs 1 end] $h $y 1e6 4e7 2000 4e-12} a] $a \
         [catch {fit::input $freqs $h [lreplace $y 5 5 {nan 0}] 1e6 4e7 2000 4e-12} b] $b \
         [catch {fit::input $freqs $h $y 1e6 1.1e6 2000 4e-12} c] $c
} -result {1 {the input fit needs equal lists of frequencies, responses and admittances} 1 {not a number in the input admittance: nan} 1 {too few frequencies from 1e6 to 1.1e6 Hz for the input fit}}

# ---- modes ------------------------------------------------------------------

test model-26 {each mode's nominal edge is 1/(2 pi 2 kOhm Cf), and no other mode exists} -body {
    list [format %.4f [expr {[model::edge 10]/1e6}]] [format %.4f [expr {[model::edge 20]/1e6}]] \
         [format %.4f [expr {[model::edge 40]/1e6}]] [catch {model::edge 30} a] $a
} -result {9.9472 19.8944 39.7887 1 {no mode 30}}

test model-27 {the in-band weight reaches twice the mode's frequency} -body {
    list [lindex [model::bands 10] 4] [lindex [model::bands 40] 4] \
         [fit::weights {3e7 6e7} [model::bands 20]] [fit::weights {3e7 6e7} [model::bands 40]]
} -result {20000000.0 80000000.0 {4.0 2.0} {4.0 4.0}}

test model-28 {the mode pins: 0 0, 0 1 and 1 0} -body {
    list [model::mode_lines 10] [model::mode_lines 20] [model::mode_lines 40]
} -result [list "alter vbw1 dc = 0\nalter vbw0 dc = 0" "alter vbw1 dc = 0\nalter vbw0 dc = \$vh" "alter vbw1 dc = \$vh\nalter vbw0 dc = 0"]

cleanupTests
