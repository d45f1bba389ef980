# ----------------------------------------------------------------------------
# trimsweep.tcl: the trim over offsets across and beyond the reach
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] benches logic.tcl]


namespace eval trimsweep {
    # offsets in mV, 0.25 mV apart
    variable from -130.0
    variable to    130.0
    variable step  0.25

    # An offset this close to a step boundary, in steps, is a tie that the
    # model resolves by its microvolt gain error: either neighbour is right.
    variable tieband 0.01
}

# distance in steps from an offset to the nearest boundary between codes,
# which lie at odd multiples of rf iu
proc trimsweep::boundary_distance {offset rf iu} {
    set units [expr {$offset / ($rf * $iu)}]
    set odd [expr {2.0 * floor(($units - 1.0) / 2.0 + 0.5) + 1.0}]
    return [expr {abs($units - $odd) / 2.0}]
}

# One offset's row: expected and trimmed code, residual, done, verdict.
proc trimsweep::row {values offset} {
    set segments {{0 0.4 2.2 0}}
    lassign [logic::judge $values $offset 0 $segments] code faults
    set rf [dict get $logic::model rf]
    set iu [dict get $logic::model iu]
    set expected [logic::expected_code $offset 0 $rf $iu]
    set resid [expr {1e3 * [logic::figure $values e1_vout]}]
    set done [expr {1e6 * ([logic::figure $values t1_done] - 0.4e-6)}]
    set verdict [expr {[llength $faults] ? [join $faults {; }] : "pass"}]
    variable tieband
    if {[llength $faults] == 1 && abs($code - $expected) == 1
        && [string match "trim 1: code *" [lindex $faults 0]]
        && [boundary_distance $offset $rf $iu] < $tieband} {
        set verdict "tie"
    }
    return [list $expected $code $resid $done $verdict]
}

proc trimsweep::main {} {
    variable from
    variable to
    variable step
    variable tieband
    set folder [file join $logic::root build trimsweep]
    file delete -force $folder
    file mkdir $folder
    set started [clock seconds]

    set rows {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set mv [expr {$from + $k * $step}]
        set offset [expr {$mv * 1e-3}]
        if {[catch {row [logic::simulate $folder sweep $offset 0 10 {{0 0.4 2.2 0}}] $offset} result]} {
            set result [list "" "" "" "" "no result: $result"]
        }
        lappend rows [list [format %.2f $mv] {*}$result]
    }
    set seconds [expr {[clock seconds] - $started}]

    # csv
    set runs [file join $logic::root runs]
    set f [open [file join $runs trim_sweep.csv] w]
    puts $f "offset_mv,expected_code,code,resid_mv,done_us,result"
    foreach row $rows {
        lassign $row mv expected code resid done verdict
        if {$resid ne ""} {
            set resid [format %.3f $resid]
            set done [format %.4f $done]
        }
        puts $f "$mv,$expected,$code,$resid,$done,\"$verdict\""
    }
    close $f

    # summary
    set failed {}
    set ties {}
    set inside {}
    set dones {}
    set reach [expr {1e3 * 63 * [dict get $logic::model rf] * [dict get $logic::model iu]}]
    foreach row $rows {
        lassign $row mv expected code resid done verdict
        if {$verdict eq "tie"} {
            lappend ties $row
        } elseif {$verdict ne "pass"} {
            lappend failed $row
            continue
        }
        lappend dones $done
        if {abs($mv) < $reach} {
            lappend inside [expr {abs($resid)}]
        }
    }
    set dones [lsort -real $dones]
    set date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set md [list \
        "# Trim over offsets on the model" \
        "" \
        "Made by `make trimsweep` (`tclsh scripts/trimsweep.tcl`) on $date, in $seconds s:\
the trim logic through d_cosim around the Verilog-A model with the logic bench's\
fixed typical parameters in the 10 MHz mode, one trim for each offset (the model's vos) from\
$from to $to mV in steps of $step mV. Generated file; failures are recorded, not dropped." \
        "" \
        "The sweep's figures are these." \
        "" \
        "| figure | value |" \
        "|---|---|" \
        "| offsets trimmed | [llength $rows] |" \
        "| failed (code, done's time or no result) | [llength $failed] |" \
        "| ties, within $tieband step of a boundary, either code right | [llength $ties] |" \
        "| code step, 2 rf iu | [format %.2f [expr {1e3 * [logic::step [dict get $logic::model rf] [dict get $logic::model iu]]}]] mV |" \
        "| DAC reach, 63 rf iu | [format %.1f $reach] mV |" \
        "| largest residual inside the reach | [format %.3f [tcl::mathfunc::max {*}$inside]] mV |" \
        "| done after release | [format %.4f [lindex $dones 0]] to [format %.4f [lindex $dones end]] us |" \
        "" \
        "The failed offsets and the ties are listed below." \
        "" \
        "| offset mV | expected code | code | residual mV | done us | result |" \
        "|---|---|---|---|---|---|"]
    if {[llength $failed] + [llength $ties] == 0} {
        lappend md "| none | | | | | |"
    }
    foreach row [concat $failed $ties] {
        lassign $row mv expected code resid done verdict
        if {$resid ne ""} {
            set resid [format %.4f $resid]
            set done [format %.4f $done]
        }
        lappend md "| $mv | $expected | $code | $resid | $done | $verdict |"
    }
    set f [open [file join $runs trim_sweep.md] w]
    puts $f [join $md \n]
    close $f

    puts "offsets = [llength $rows]"
    puts "ties = [llength $ties]"
    puts "failures = [llength $failed]"
    return [llength $failed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trimsweep::main} failed]} {
        puts stderr $failed
        exit 1
    }
    if {$failed > 0} {
        exit 1
    }
}
