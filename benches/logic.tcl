# ----------------------------------------------------------------------------
# logic.tcl: the trim logic around the Verilog-A model
# ----------------------------------------------------------------------------

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Model parameters at typical, round values from the model bench at typ
    # (signoff sim signoff/britia.toml model --corner typ --samples 0,
    # 2026-12-20 18:04 UTC), idd from the channel bench's 2.04 mW there.
    # vcm is 0.6 vdd from britia_bias, rsrc the bench source. A trim decision
    # follows vos, vcos and rf iu alone; the rest only has to settle each
    # step within a clock period. vtc, rref and vtd are the model's own.
    variable model {
        a0_10   229
        fp1_10  4.35e6
        fp2_10  22.7e6
        fz_10   165e6
        cin_10  2.4e-12
        cc_10   78e-15
        cf_10   8e-12
        rsw_10  33
        a0_20   230
        fp1_20  4.64e6
        fp2_20  38.3e6
        fz_20   191e6
        cin_20  1.7e-12
        cc_20   87e-15
        cf_20   4e-12
        rsw_20  44
        a0_40   230
        fp1_40  4.77e6
        fp2_40  64.1e6
        fz_40   258e6
        cin_40  1.25e-12
        cc_40   96e-15
        cf_40   2e-12
        rsw_40  0
        a3      0.13
        vos     0
        rsrc    1e3
        vcm     0.72
        ro      10
        rf      2e3
        iu      0.77e-6
        vcos    0
        vtc     50e-6
        idd     1.7e-3
        rref    50e3
        vtd     10e-3
    }
    variable vdd 1.2

    # bench clock: rising edges cross 0.5 V at 50.5 ns + k 100 ns
    variable period 100e-9
    variable firstedge 50.5e-9

    # done rises at the 14th rising edge after release
    variable edges 14
    variable tolerance 10e-9

    # Offsets sit mid-step, at even multiples of rf iu (1.54 mV), so that
    # each case has one right code. Segments: reset, release, end (us), and
    # a bench current (uA) drawn from inp, or from inn when negative. The
    # mode sets the pins bw1 bw0; the code must not depend on it.
    #  name          vos mV   vcos mV  mode  segments
    variable cases {
        below_far    -150.00   0       10    {{0 0.4 2.2 0}}
        below_reach  -101.64   0       10    {{0 0.4 2.2 0}}
        reach_low     -92.40   0       10    {{0 0.4 2.2 0}}
        low           -61.60   0       10    {{0 0.4 2.2 0}}
        negative      -24.64   0       10    {{0 0.4 2.2 0}}
        zero            0.00   0       10    {{0 0.4 2.2 0}}
        positive       33.88   0       10    {{0 0.4 2.2 0}}
        high           70.84   0       10    {{0 0.4 2.2 0}}
        reach_high     95.48   0       10    {{0 0.4 2.2 0}}
        above_reach   101.64   0       10    {{0 0.4 2.2 0}}
        above_far     150.00   0       10    {{0 0.4 2.2 0}}
        comp_plus       0.00   3.08    10    {{0 0.4 2.2 0}}
        comp_minus      0.00  -3.08    10    {{0 0.4 2.2 0}}
        reset_mid      33.88   0       10    {{0 0.4 1.0 0} {1.0 1.4 3.2 -30.8}}
        reset_done    -24.64   0       10    {{0 0.4 2.2 0} {2.2 2.6 4.4 40}}
        mode_20       -61.60   0       20    {{0 0.4 2.2 0}}
        mode_40        70.84   0       40    {{0 0.4 2.2 0}}
    }

    # mode pins bw1 bw0
    variable pins {
        10  {0 0}
        20  {0 1}
        40  {1 0}
    }
}

# ---- expected figures ------------------------------------------------------

# One code step moves v(outp) - v(outn) by 2 rf iu.
proc logic::step {rf iu} {
    return [expr {2.0 * $rf * $iu}]
}

# The SAR keeps a trial bit while the output is still above the comparator's
# threshold, so it ends on the largest code that leaves
# offset + rf iu (63 - 2 code) above vcos, or on 0.
proc logic::expected_code {offset vcos rf iu} {
    for {set code 63} {$code > 0} {incr code -1} {
        if {$offset + $rf * $iu * (63 - 2 * $code) > $vcos} {
            return $code
        }
    }
    return 0
}

# first rising clock edge after a release, and done's edge from it
proc logic::expected_done {release} {
    variable period
    variable firstedge
    variable edges
    set k [expr {int(ceil(($release - $firstedge) / $period))}]
    set first [expr {$firstedge + $k * $period}]
    if {$first <= $release} {
        set first [expr {$first + $period}]
    }
    return [expr {$first + ($edges - 1) * $period}]
}

# code from the six bit levels, MSB first; a level between the rails fails
proc logic::code_from_levels {levels vdd} {
    if {[llength $levels] != 6} {
        error "logic.tcl: six bit levels needed, got [llength $levels]"
    }
    set code 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "logic.tcl: bit level is not a number: '$level'"
        }
        if {$level < 0.1 * $vdd} {
            set bit 0
        } elseif {$level > 0.9 * $vdd} {
            set bit 1
        } else {
            error "logic.tcl: bit level $level V is neither low nor high"
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# figures a run printed as "name = value"
proc logic::figures {text} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)(?:[ \t].*)?$} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc logic::figure {values name} {
    if {![dict exists $values $name]} {
        error "no figure $name"
    }
    return [dict get $values $name]
}

# ---- decks -----------------------------------------------------------------

proc logic::us {value} {
    return [format %.6gu $value]
}

proc logic::pwl {points} {
    return "pwl([join $points { }])"
}

proc logic::deck {name vos vcos mode segments} {
    variable root
    variable model
    variable vdd
    variable pins
    if {![dict exists $pins $mode]} { error "logic.tcl: no mode $mode" }
    lassign [dict get $pins $mode] bw1 bw0
    set parameters [dict merge $model [dict create vos $vos vcos $vcos]]
    set modelcard ".model ana britia_ana"
    dict for {key value} $parameters {
        append modelcard " $key=$value"
    }

    # reset and planted currents, stepped at each reset
    set reset {0 0}
    set fromp {0 0}
    set fromn {0 0}
    set p 0
    set n 0
    foreach segment $segments {
        lassign $segment resetat release endat plant
        if {$resetat > 0} {
            lappend reset ${resetat}u 1 [us [expr {$resetat + 0.001}]] 0
        }
        lappend reset ${release}u 0 [us [expr {$release + 0.001}]] 1
        set at [us [expr {$resetat + 0.01}]]
        set after [us [expr {$resetat + 0.02}]]
        lappend fromp $at ${p}u
        lappend fromn $at ${n}u
        set p [expr {$plant > 0 ? $plant : 0}]
        set n [expr {$plant < 0 ? -$plant : 0}]
        lappend fromp $after ${p}u
        lappend fromn $after ${n}u
    }
    set stop [lindex $segments end 2]

    # probes
    set probes {}
    set i 0
    foreach segment $segments {
        incr i
        lassign $segment resetat release endat plant
        foreach {label at} [list r $release-0.02 e $endat-0.02] {
            set t [us [expr $at]]
            foreach bit {5 4 3 2 1 0} {
                lappend probes "meas tran ${label}${i}_b$bit find v(d$bit) at=$t"
            }
            lappend probes "meas tran ${label}${i}_done find v(done) at=$t"
        }
        lappend probes "meas tran e${i}_vout find vout at=[us [expr {$endat - 0.02}]]"
        lappend probes "meas tran a${i}_done find v(done) at=[us [expr {$resetat + 0.03}]]"
        lappend probes "meas tran m${i}_done max v(done) from=${release}u to=${endat}u"
        if {$endat - $release >= 1.5} {
            lappend probes "meas tran t${i}_done when v(done)=[expr {$vdd / 2}] rise=1 from=${release}u to=${endat}u"
        }
    }

    return [join [list \
        "logic $name: the trim logic around britia_ana" \
        ".include [file join $root benches tb_sar.spice]" \
        ".include [file join $root benches tb_lib.spice]" \
        ".model sar_cosim d_cosim(simulation=\"[file join $root build britia_sar_cosim.so]\")" \
        $modelcard \
        "Vdd vdd 0 $vdd" \
        "Iref vdd iref 10u" \
        "Vclk clk_a 0 pulse(0 1 50n 1n 1n 49n 100n)" \
        "Vrst rstn_a 0 [pwl $reset]" \
        "Iplp inp 0 [pwl $fromp]" \
        "Ipln inn 0 [pwl $fromn]" \
        "Xsar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd tb_sar" \
        "Vsigp sigp mixcm 0" \
        "Vsign sign mixcm 0" \
        "Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_mixer}" \
        "Vbw1 bw1 0 [expr {$bw1 * $vdd}]" \
        "Vbw0 bw0 0 [expr {$bw0 * $vdd}]" \
        "Nana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 ana" \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p" \
        ".save v(outp) v(outn) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)" \
        ".control" \
        "pre_osdi [file join $root build britia_ana.osdi]" \
        "tran 1n ${stop}u" \
        "let vout = v(outp) - v(outn)" \
        {*}$probes \
        ".endc" \
        ".end"] \n]\n
}

# ---- judging ---------------------------------------------------------------

# Faults of one case's run against its expected figures; an empty list passes.
proc logic::judge {values vos vcos segments} {
    variable model
    variable vdd
    variable tolerance
    set rf [dict get $model rf]
    set iu [dict get $model iu]
    set faults {}
    set i 0
    foreach segment $segments {
        incr i
        lassign $segment resetat release endat plant
        set levels {}
        foreach bit {5 4 3 2 1 0} {
            lappend levels [figure $values r${i}_b$bit]
        }
        set code [code_from_levels $levels $vdd]
        if {$code != 32} {
            lappend faults "trim $i: code $code in reset, not 32"
        }
        foreach probe [list a${i}_done r${i}_done] {
            if {[figure $values $probe] > $vdd / 2} {
                lappend faults "trim $i: done high in reset"
            }
        }
        if {$endat - $release < 1.5} {
            if {[figure $values m${i}_done] > $vdd / 2} {
                lappend faults "trim $i: done rose before the reset cut the trim"
            }
            continue
        }
        set levels {}
        foreach bit {5 4 3 2 1 0} {
            lappend levels [figure $values e${i}_b$bit]
        }
        set code [code_from_levels $levels $vdd]
        set offset [expr {$vos + $rf * $plant * 1e-6}]
        set expected [expected_code $offset $vcos $rf $iu]
        if {$code != $expected} {
            lappend faults "trim $i: code $code, expected $expected"
        }
        set done [figure $values t${i}_done]
        set due [expected_done [expr {$release * 1e-6}]]
        if {abs($done - $due) > $tolerance} {
            lappend faults [format "trim %d: done at %.4f us, due at %.4f us" $i [expr {$done * 1e6}] [expr {$due * 1e6}]]
        }
        if {[figure $values e${i}_done] < $vdd / 2} {
            lappend faults "trim $i: done fell before the end"
        }
    }
    return [list $code $faults]
}

# a log's simulation errors
proc logic::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {failed to load|^\s*error|fatal|cannot|can't find|not found} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# One case's deck run in a folder: its figures, or an error for a run that
# could not be made or read.
proc logic::simulate {folder name vos vcos mode segments} {
    variable root
    foreach built {britia_sar_cosim.so britia_ana.osdi} {
        if {![file exists [file join $root build $built]]} {
            error "build/$built is missing (make)"
        }
    }
    set deckfile [file join $folder $name.sp]
    set logfile [file join $folder $name.log]
    set f [open $deckfile w]
    puts -nonewline $f [deck $name $vos $vcos $mode $segments]
    close $f
    file delete $logfile

    set code [catch {exec ngspice -b $deckfile >& $logfile}]
    set f [open $logfile]
    set text [read $f]
    close $f
    set errors [errors $text]
    if {$code || [llength $errors] > 0} {
        error "the simulation failed: [lindex [concat $errors {ngspice exit status}] 0]"
    }
    return [figures $text]
}

proc logic::main {} {
    variable root
    variable cases
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set started [clock milliseconds]

    set failures 0
    set broken 0
    foreach {name vosmv vcosmv mode segments} $cases {
        set vos [expr {$vosmv * 1e-3}]
        set vcos [expr {$vcosmv * 1e-3}]
        if {[catch {
            judge [simulate $folder $name $vos $vcos $mode $segments] $vos $vcos $segments
        } result]} {
            puts "logic: $name: $result"
            incr failures
            incr broken
            continue
        }
        lassign $result code faults
        puts "code_$name = $code"
        if {[llength $faults] > 0} {
            puts "logic: $name: [join $faults {; }]"
            incr failures
        }
    }

    puts "cases = [expr {[llength $cases] / 5}]"
    puts "run_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
    puts "failures = $failures"
    return $broken
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} broken]} {
        puts stderr $broken
        exit 1
    }
    if {$broken > 0} {
        exit 1
    }
}
