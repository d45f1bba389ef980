# ----------------------------------------------------------------------------
# model.test: the model bench's response fit and readers
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_netlist.tcl]
source [file join $root benches model_fit.tcl]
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

cleanupTests
