#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# iip3.tcl: two-tone in-band IIP3 of the model at every corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval iip3 {
    # tones and their products (Hz): whole cycles in the 5 us window
    variable tone_low   1.8e6
    variable tone_high  2.0e6
    variable window     5e-6
    variable settle     5e-6
    variable points     4000

    # source amplitude a side for each tone (V): about 1 uA a millivolt
    variable amplitudes {2.5e-3 5e-3 10e-3 20e-3 40e-3}
}

# Two tones a side, opposite in sign on the two sides.
proc iip3::sources {amplitude} {
    variable tone_low
    variable tone_high
    return [join [list \
        "Vsigp1 sigp sigpx dc 0 sin(0 $amplitude $tone_low)" \
        "Vsigp2 sigpx mixcm dc 0 sin(0 $amplitude $tone_high)" \
        "Vsign1 sign signx dc 0 sin(0 -$amplitude $tone_low)" \
        "Vsign2 signx mixcm dc 0 sin(0 -$amplitude $tone_high)"] \n]
}

# Transient, then a discrete Fourier sum over the whole window at each tone
# and each third-order product.
proc iip3::control {} {
    variable tone_low
    variable tone_high
    variable window
    variable settle
    variable points
    set step [expr {$window / $points}]
    set lines [list \
        "tran $step [expr {$settle + $window}] $settle [expr {$step / 4}]" \
        "linearize v(outp) v(outn) i(v.xmix.vip) i(v.xmix.vin)" \
        "let vd = v(outp) - v(outn)" \
        "let id = 0.5*(i(v.xmix.vip) - i(v.xmix.vin))" \
        "let vs = vd\[0,[expr {$points - 1}]\]" \
        "let is = id\[0,[expr {$points - 1}]\]" \
        "let ts = time\[0,[expr {$points - 1}]\]" \
        "let t0 = ts - ts\[0\]"]
    set products [dict create \
        fund_low  $tone_low \
        fund_high $tone_high \
        im3_low   [expr {2*$tone_low - $tone_high}] \
        im3_high  [expr {2*$tone_high - $tone_low}]]
    dict for {name f} $products {
        lappend lines \
            "let c_$name = 2*mean(vs*cos(2*pi*$f*t0))" \
            "let s_$name = 2*mean(vs*sin(2*pi*$f*t0))" \
            "let $name = sqrt(c_$name*c_$name + s_$name*s_$name)" \
            "echo \"$name = \$&$name\""
    }
    lappend lines \
        "let ci = 2*mean(is*cos(2*pi*$tone_low*t0))" \
        "let si = 2*mean(is*sin(2*pi*$tone_low*t0))" \
        "let iin = sqrt(ci*ci + si*si)" \
        "echo \"iin = \$&iin\""
    return [join $lines \n]
}

proc iip3::main {} {
    variable amplitudes
    set root $records::root
    set folder [file join $root build records iip3]
    file delete -force $folder
    set osdi [records::compile $folder]
    set corners [records::corners]
    set found [records::parameters $corners]

    set rows {}
    set results {}
    set failures {}
    foreach corner $corners {
        lassign [dict get $found $corner] params error
        if {$error ne ""} {
            lappend failures [list $corner $error]
            continue
        }
        set steps {}
        if {[catch {
            foreach amplitude $amplitudes {
                set name [format "%s_%g" $corner [expr {$amplitude*1e3}]]
                set text [records::model_deck "iip3: two tones on the model at $corner" \
                              $osdi $params [sources $amplitude] [control]]
                set figures [records::run [file join $folder $corner] $name $text \
                                 {fund_low fund_high im3_low im3_high iin}]
                lassign [records::worst_pair [dict get $figures fund_low] [dict get $figures fund_high] \
                             [dict get $figures im3_low] [dict get $figures im3_high]] fund im3
                set iin_ua [expr {1e6*[dict get $figures iin]}]
                set fund_dbv [expr {20*log10($fund)}]
                set im3_dbv [expr {20*log10($im3)}]
                lappend steps [list $iin_ua $fund_dbv $im3_dbv]
                lappend rows [format "%s,%.4f,%.3f,%.3f" $corner $iin_ua $fund_dbv $im3_dbv]
            }
            set intercept [records::intercept $steps]
        } message]} {
            lappend failures [list $corner $message]
            continue
        }
        lappend results [list $corner $intercept [dict get $params a3]]
    }

    # records
    set stamp [records::stamp]
    set made "`tclsh scripts/iip3.tcl` (make iip3) on $stamp"
    set csv [list "# made by [string map {` {}} $made] from the model at each corner, parameters from signoff sim $records::config model --corner [join $corners ,] --samples 0" \
                  "corner,iin_ua,fund_dbv,im3_dbv" {*}$rows]
    foreach failure $failures {
        lappend csv "# [lindex $failure 0] failed: [lindex $failure 1]"
    }
    records::write [file join $root runs iip3.csv] "[join $csv \n]\n"
    records::write [file join $root runs iip3.md] [report $made $corners $results $failures]
    puts "iip3.tcl: wrote runs/iip3.csv and runs/iip3.md"
    return [expr {[llength $failures] ? 1 : 0}]
}

proc iip3::report {made corners results failures} {
    variable tone_low
    variable tone_high
    variable amplitudes
    set lines [list \
        "# Two-tone in-band IIP3 of the channel's model" \
        "" \
        "Made by $made. Generated file; failures are recorded, not dropped." \
        "" \
        "Each corner's model takes the parameters that the model bench printed at that corner" \
        "(`signoff sim $records::config model --corner C --samples 0`), so the figures come from" \
        "the model, fitted to the transistors of that corner. The model is placed in the closed" \
        "channel with the bench's source (1 kOhm || 2 pF a side) and load (0.5 pF a side), and" \
        "driven by two tones of equal amplitude at [format %.1f [expr {$tone_low/1e6}]] and\
         [format %.1f [expr {$tone_high/1e6}]] MHz. The third-order products lie at\
         [format %.1f [expr {(2*$tone_low - $tone_high)/1e6}]] and\
         [format %.1f [expr {(2*$tone_high - $tone_low)/1e6}]] MHz." \
        "" \
        "The input is the peak current of one tone into each summing node, and the levels are the" \
        "peaks of the differential output. Each step records the weaker fundamental and the" \
        "stronger product (runs/iip3.csv). The source is stepped over\
         [join [lmap a $amplitudes {format %g [expr {$a*1e3}]}] {, }] mV a side." \
        "" \
        "The intercept is extrapolated from the lowest step whose slopes to the next step up are" \
        "1 and 3 dB/dB within 0.2, as IIP3 = i 10^((fund - im3)/40). The dBm-equivalent is the" \
        "power of one tone's differential current in the source's 2 kOhm differential" \
        "resistance, i^2 x 1 kOhm. Note that the intercepts lie some 45 dB above the largest" \
        "step. They extrapolate the model's cubic, and the channel's own swing ends far below them." \
        "" \
        "The intercepts per corner are listed below." \
        "" \
        "| corner | IIP3 (uA peak per tone) | IIP3 (dBm-equivalent) | from step (uA) | fundamental slope | IM3 slope | a3 (1/V^2) |" \
        "|---|---|---|---|---|---|---|"]
    foreach result $results {
        lassign $result corner intercept a3
        set input [dict get $intercept input]
        lappend lines [format "| %s | %.0f | %.1f | %.2f | %.3f | %.3f | %.4g |" $corner $input \
                           [records::dbm [expr {$input*1e-6}]] [dict get $intercept from] \
                           [dict get $intercept fund_slope] [dict get $intercept im3_slope] $a3]
    }
    if {[llength $failures]} {
        lappend lines "" "These corners failed and have no intercept." "" "| corner | failure |" "|---|---|"
        foreach failure $failures {
            lappend lines "| [lindex $failure 0] | [lindex $failure 1] |"
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "iip3.tcl"} {
    if {[catch iip3::main status]} {
        puts stderr "iip3.tcl: $status"
        exit 1
    }
    exit $status
}
