# ----------------------------------------------------------------------------
# records.tcl: model parameters, model runs and intercepts
# ----------------------------------------------------------------------------
# Shared by iip3.tcl and hd3sweep.tcl. The parameters of a corner come from
# the model bench's own output at that corner.

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join [file dirname $here] benches ota_netlist.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/britia.toml

    # the model's parameters as the model bench prints them
    variable names {
        a0_10  fp1_10  fp2_10  fz_10  cin_10  cc_10  cf_10  rsw_10
        a0_20  fp1_20  fp2_20  fz_20  cin_20  cc_20  cf_20  rsw_20
        a0_40  fp1_40  fp2_40  fz_40  cin_40  cc_40  cf_40  rsw_40
        a3     vos     vcm     rf     iu      idd    ro     rsrc    vdd
    }
}

# ---- parameters -------------------------------------------------------------

# The corner names of the sign-off configuration.
proc records::corners {} {
    dict get [corners::config $records::config $records::root] corners
}

# Runs the model bench at CORNERS. Returns a dict corner -> {params error}:
# params the model's parameters read from the bench's command.log (full
# precision), error "" or why the corner has none.
proc records::parameters {corners {jobs 2}} {
    set command [list signoff sim $records::config model --corner [join $corners ,] --samples 0 -j $jobs]
    set here [pwd]
    cd $records::root
    set status [catch {exec {*}$command 2>@1} text]
    cd $here
    if {![regexp -line {runs in (\S+)\s*$} $text -> dir]} {
        error "signoff could not run the model bench: $text"
    }
    set found [dict create]
    foreach corner $corners {
        set log [file join $records::root $dir model $corner command.log]
        if {![file readable $log]} {
            dict set found $corner [list {} "no command.log for $corner"]
            continue
        }
        dict set found $corner [read_parameters [ota::load $log] $corner]
    }
    return $found
}

# The model's parameters from a model bench's printed TEXT, as {params
# error}; a missing or garbled parameter, or a run that printed an error, is
# an error entry.
proc records::read_parameters {text corner} {
    if {[regexp -line {^model: (.*)$} $text -> message]} {
        return [list {} "the model bench failed at $corner: $message"]
    }
    set figures [ota::figures $text]
    set params [dict create]
    set lost {}
    foreach name $records::names {
        if {[dict exists $figures $name]} {
            dict set params $name [dict get $figures $name]
        } else {
            lappend lost $name
        }
    }
    if {[llength $lost]} {
        return [list {} "the model bench printed no [join $lost {, }] at $corner"]
    }
    return [list $params ""]
}

# ---- model runs -------------------------------------------------------------

# The model's instance card: every parameter but the supply.
proc records::model_card {params} {
    set words {}
    dict for {name value} $params {
        if {$name eq "vdd"} continue
        lappend words "$name=$value"
    }
    return ".model britia_model britia_ana [join $words]"
}

# A deck of the model in the closed channel, with the bench's source and
# load, the DAC at reset code, the comparator idle and the mode pins at vss
# (the 10 MHz mode). SOURCES are the lines that drive sigp and sign; CONTROL
# the analyses.
proc records::model_deck {title osdi params sources control} {
    return [join [list \
        "* $title" \
        ".option method=gear reltol=1e-6" \
        ".include [file join $records::root benches tb_lib.spice]" \
        ".param vdd=[dict get $params vdd]" \
        [model_card $params] \
        "Vdd vdd 0 {vdd}" \
        "Iref vdd iref 10u" \
        "Vd5 d5 0 {vdd}" \
        "Vd4 d4 0 0" \
        "Vd3 d3 0 0" \
        "Vd2 d2 0 0" \
        "Vd1 d1 0 0" \
        "Vd0 d0 0 0" \
        "Vclkc clkc 0 0" \
        $sources \
        "Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}" \
        "Nana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb 0 0 britia_model" \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p" \
        ".control" \
        "pre_osdi $osdi" \
        $control \
        ".endc" \
        ".end"] \n]
}

# Runs DECK text as NAME.sp in FOLDER; returns the named figures.
proc records::run {folder name text names} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    ota::save $deck $text
    set found [ota::figures [ota::simulate $deck]]
    set out [dict create]
    foreach figure $names {
        if {![dict exists $found $figure]} { error "$name.sp printed no $figure" }
        dict set out $figure [dict get $found $figure]
    }
    return $out
}

# The model compiled into FOLDER.
proc records::compile {folder} {
    file mkdir $folder
    set osdi [file join $folder britia_ana.osdi]
    if {[catch {exec openvaf [file join $records::root model britia_ana.va] -o $osdi 2>@1} message]} {
        error "openvaf failed on britia_ana.va: $message"
    }
    return $osdi
}

# ---- intercepts -------------------------------------------------------------

# Third-order intercept of a two-tone sweep. STEPS is a list of {input
# fund_db im3_db} (input in any unit, levels in dB), in any order. The
# intercept is extrapolated from the lowest step whose slopes to the next
# step up are 1 and 3 within TOLERANCE (dB/dB), the small-signal region:
# input 10^((fund - im3)/40) there. Returns a dict input (the intercept),
# from (the step's input), fund_slope and im3_slope.
proc records::intercept {steps {tolerance 0.2}} {
    if {[llength $steps] < 2} { error "an intercept needs two steps or more" }
    foreach step $steps {
        if {[llength $step] != 3} { error "a step is not input, fund, im3: $step" }
        foreach value $step {
            if {![ota::number $value]} { error "not a number in a step: $value" }
        }
        if {[lindex $step 0] <= 0} { error "an input is not positive: [lindex $step 0]" }
    }
    set steps [lsort -real -index 0 $steps]
    for {set k 0} {$k < [llength $steps] - 1} {incr k} {
        lassign [lindex $steps $k] x0 f0 i0
        lassign [lindex $steps [expr {$k + 1}]] x1 f1 i1
        set span [expr {20*log10(double($x1) / $x0)}]
        if {$span == 0} { error "two steps at one input: $x0" }
        set fund_slope [expr {($f1 - $f0) / $span}]
        set im3_slope [expr {($i1 - $i0) / $span}]
        if {abs($fund_slope - 1) <= $tolerance && abs($im3_slope - 3) <= $tolerance} {
            return [dict create input [expr {$x0 * pow(10, ($f0 - $i0) / 40.0)}] from $x0 \
                        fund_slope $fund_slope im3_slope $im3_slope]
        }
    }
    error "no two steps have slopes of 1 and 3 within $tolerance"
}

# The weaker of two fundamentals and the stronger of two products, as a
# pair: a sweep step's conservative levels.
proc records::worst_pair {fund_low fund_high im3_low im3_high} {
    foreach value [list $fund_low $fund_high $im3_low $im3_high] {
        if {![ota::number $value] || $value <= 0} { error "a level is no positive number: $value" }
    }
    list [expr {min($fund_low, $fund_high)}] [expr {max($im3_low, $im3_high)}]
}

# Power in dBm that a peak current CURRENT of each side delivers as a
# differential tone into the source's 2 kOhm: i^2 x 1 kOhm.
proc records::dbm {current} {
    if {![ota::number $current] || $current <= 0} { error "a current is no positive number: $current" }
    expr {10*log10($current*$current*1e3 / 1e-3)}
}

# ---- output -----------------------------------------------------------------

proc records::stamp {} {
    clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

proc records::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
