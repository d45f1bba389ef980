#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# hd3sweep.tcl: HD3 against output amplitude on the model at typ
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval hd3sweep {
    variable corner typ
    variable tone 1.9e6

    # differential output, peak to peak (V)
    variable levels {0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2}
}

proc hd3sweep::sources {} {
    variable tone
    return [join [list \
        "Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0.01 $tone)" \
        "Vsign sign mixcm dc 0 ac -0.5 sin(0 -0.01 $tone)"] \n]
}

# Drive set from an AC run so that the fundamental is LEVEL peak to peak,
# five periods from the operating point, the last two read by a discrete
# Fourier sum on 256 points a period, as the hd3 bench does.
proc hd3sweep::control {level} {
    variable tone
    set period [expr {1.0 / $tone}]
    set step [expr {$period / 256}]
    return [join [list \
        "ac lin 1 $tone $tone" \
        "let h = mag(v(outp) - v(outn))" \
        "let amp = [expr {$level / 4.0}]/h" \
        "let mamp = -amp" \
        "alter @vsigp\[sin\] = \[ 0 \$&amp $tone \]" \
        "alter @vsign\[sin\] = \[ 0 \$&mamp $tone \]" \
        "tran $step [expr {5*$period}] [expr {3*$period}] [expr {$step / 4}]" \
        "linearize v(outp) v(outn)" \
        "let vd = v(outp) - v(outn)" \
        "let vs = vd\[0,511\]" \
        "let ts = time\[0,511\]" \
        "let w = 2*pi*$tone*(ts - ts\[0\])" \
        "let c1 = 2*mean(vs*cos(w))" \
        "let s1 = 2*mean(vs*sin(w))" \
        "let c3 = 2*mean(vs*cos(3*w))" \
        "let s3 = 2*mean(vs*sin(3*w))" \
        "let h1 = sqrt(c1*c1 + s1*s1)" \
        "let h3 = sqrt(c3*c3 + s3*s3)" \
        "let vout_vpp = 2*h1" \
        "let hd3_dbc = 20*log10(h3/h1)" \
        "echo \"vout_vpp = \$&vout_vpp\"" \
        "echo \"hd3_dbc = \$&hd3_dbc\""] \n]
}

# The transistors' figure: the hd3 bench at the corner.
proc hd3sweep::transistors {corner} {
    set command [list signoff sim $records::config hd3 --corner $corner --samples 0]
    set here [pwd]
    cd $records::root
    catch {exec {*}$command 2>@1} text
    cd $here
    foreach run [dict get [corners::parse $text] runs] {
        lassign $run bench label figures error
        if {$bench ne "hd3" || $label ne $corner} continue
        if {$error ne ""} { error "the hd3 bench failed at $corner: $error" }
        foreach name {vout_vpp hd3_dbc} {
            if {![dict exists $figures $name]} { error "the hd3 bench printed no $name at $corner" }
        }
        return [list [join $command] $figures]
    }
    error "signoff reported no hd3 run at $corner: $text"
}

proc hd3sweep::main {} {
    variable corner
    variable levels
    set root $records::root
    set folder [file join $root build records hd3sweep]
    file delete -force $folder
    set osdi [records::compile $folder]

    set rows {}
    set failures {}
    set a3 ""
    lassign [dict get [records::parameters [list $corner]] $corner] params error
    if {$error ne ""} {
        lappend failures [list model $error]
    } else {
        set a3 [dict get $params a3]
        foreach level $levels {
            set text [records::model_deck "hd3sweep: one tone on the model at $corner" \
                          $osdi $params [sources] [control $level]]
            if {[catch {records::run $folder [format "level_%g" [expr {$level*1e3}]] $text {vout_vpp hd3_dbc}} figures]} {
                lappend failures [list "model at $level Vpp" $figures]
                continue
            }
            lappend rows [list model [dict get $figures vout_vpp] [dict get $figures hd3_dbc]]
        }
    }
    set transistor_command ""
    if {[catch {transistors $corner} found]} {
        lappend failures [list transistors $found]
    } else {
        lassign $found transistor_command figures
        lappend rows [list transistors [dict get $figures vout_vpp] [dict get $figures hd3_dbc]]
    }

    # records
    set stamp [records::stamp]
    set made "`tclsh scripts/hd3sweep.tcl` (make hd3sweep) on $stamp"
    set csv [list "# made by [string map {` {}} $made]: the model at $corner, parameters from signoff sim $records::config model --corner $corner --samples 0; the transistors' row from $transistor_command" \
                  "source,vout_vpp,hd3_dbc"]
    foreach row $rows {
        lassign $row source vpp hd3
        lappend csv [format "%s,%.5f,%.3f" $source $vpp $hd3]
    }
    foreach failure $failures {
        lappend csv "# [lindex $failure 0] failed: [lindex $failure 1]"
    }
    records::write [file join $root runs hd3_sweep.csv] "[join $csv \n]\n"
    records::write [file join $root runs hd3_sweep.md] [report $made $transistor_command $a3 $rows $failures]
    puts "hd3sweep.tcl: wrote runs/hd3_sweep.csv and runs/hd3_sweep.md"
    return [expr {[llength $failures] ? 1 : 0}]
}

proc hd3sweep::report {made transistor_command a3 rows failures} {
    variable corner
    variable tone
    set lines [list \
        "# HD3 of the channel's model against output amplitude" \
        "" \
        "Made by $made. Generated file; failures are recorded, not dropped." \
        "" \
        "The model takes the parameters that the model bench printed at $corner" \
        "(`signoff sim $records::config model --corner $corner --samples 0`, a3 = $a3 1/V^2)," \
        "whose cubic was set there so that the model's HD3 equals the transistors' at 600 mVpp." \
        "It is placed in the closed channel with the bench's source and load, driven at" \
        "[format %.1f [expr {$tone/1e6}]] MHz with the drive set from an AC run for each level," \
        "and read as the hd3 bench reads the transistors. The last row is the hd3 bench itself," \
        "on the transistors (`$transistor_command`)." \
        "" \
        "The sweep's results are listed below." \
        "" \
        "| source | output (Vpp differential) | HD3 (dBc) |" \
        "|---|---|---|"]
    foreach row $rows {
        lassign $row source vpp hd3
        lappend lines [format "| %s | %.4f | %.2f |" $source $vpp $hd3]
    }
    if {[llength $failures]} {
        lappend lines "" "These runs failed." "" "| run | failure |" "|---|---|"
        foreach failure $failures {
            lappend lines "| [lindex $failure 0] | [lindex $failure 1] |"
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "hd3sweep.tcl"} {
    if {[catch hd3sweep::main status]} {
        puts stderr "hd3sweep.tcl: $status"
        exit 1
    }
    exit $status
}
