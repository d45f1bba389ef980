# ----------------------------------------------------------------------------
# ota_netlist.tcl: OTA devices by their nets, loop breaks, margins
# ----------------------------------------------------------------------------
# Shared by the command benches headroom, s1loop, ff2loop and model. They
# read the netlist that signoff hands them, schematic or extracted, so a
# device is found by its model and terminal nets, never by its instance name.

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---- netlist text -----------------------------------------------------------

# Logical lines: continuations joined, comment lines and inline comments
# dropped, spaces round "=" removed.
proc ota::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [regsub {;.*$} $line ""]
        set line [regsub {\s\$\s.*$} $line ""]
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "continuation line with nothing to continue: $line" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return [lmap line $lines { regsub -all {\s*=\s*} $line "=" }]
}

# One element line as a dict: name, nodes, model ("" for ideal elements)
# and params (key=value words).
proc ota::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set params [dict create]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    switch -- [string tolower [string index $name 0]] {
        x {
            if {[llength $plain] < 2} { error "subcircuit call with no nodes: $line" }
            set nodes [lrange $plain 0 end-1]
            set model [lindex $plain end]
        }
        m {
            if {[llength $plain] < 5} { error "MOS line with fewer than four nodes: $line" }
            set nodes [lrange $plain 0 3]
            set model [lindex $plain 4]
        }
        e - g {
            set nodes [lrange $plain 0 3]
            set model ""
        }
        default {
            set nodes [lrange $plain 0 1]
            set model ""
        }
    }
    return [dict create name $name nodes [lmap node $nodes {string tolower $node}] \
                model [string tolower $model] params $params line $line]
}

# Subcircuit NAME of a netlist text: a dict of ports and elements.
proc ota::subckt {text name} {
    set inside 0
    set ports {}
    set elements {}
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set ports [lmap port [lrange $words 2 end] {
                    if {[string first = $port] >= 0} continue
                    string tolower $port
                }]
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports elements $elements]
        }
        if {[string index $first 0] eq "."} continue
        lappend elements [element $line]
    }
    if {$inside} { error "subcircuit $name has no .ends" }
    error "no subcircuit $name in the netlist"
}

# ---- devices by their nets --------------------------------------------------

# Names of the MOS elements of MODEL with these drain, gate and source nets.
# Drain and source may come either way round (an extractor can't tell them
# apart), and one device may be several parallel pieces.
proc ota::pieces {elements model drain gate source} {
    set found {}
    foreach element $elements {
        if {[dict get $element model] ne $model} continue
        lassign [dict get $element nodes] d g s
        if {$g ne $gate} continue
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend found [dict get $element name]
        }
    }
    if {![llength $found]} {
        error "no $model with drain $drain, gate $gate and source $source"
    }
    return $found
}

# Each role of ROLES (a list of role model drain gate source) with its pieces.
proc ota::locate {elements roles} {
    set located [dict create]
    foreach {role model drain gate source} $roles {
        if {[catch {pieces $elements $model $drain $gate $source} found]} {
            error "$role: $found"
        }
        dict set located $role $found
    }
    return $located
}

# Names of the elements of MODEL that have a terminal on NET.
proc ota::touching {elements model net} {
    set found {}
    foreach element $elements {
        if {[dict get $element model] eq $model && $net in [dict get $element nodes]} {
            lappend found [dict get $element name]
        }
    }
    if {![llength $found]} { error "no $model on net $net" }
    return $found
}

# ---- loop breaks ------------------------------------------------------------

# The elements with every terminal on NET of the named elements moved to
# NEWNET. A name that is not there, or an element off NET, is an error.
proc ota::cut {elements names net newnet} {
    foreach name $names {
        set hit 0
        foreach element $elements {
            if {[string equal -nocase [dict get $element name] $name]} {
                set hit 1
                if {$net ni [dict get $element nodes]} {
                    error "$name has no terminal on $net"
                }
            }
        }
        if {!$hit} { error "no element $name" }
    }
    set out {}
    foreach element $elements {
        if {[lsearch -exact -nocase $names [dict get $element name]] >= 0} {
            dict set element nodes [lmap node [dict get $element nodes] {
                expr {$node eq $net ? $newnet : $node}
            }]
        }
        lappend out $element
    }
    return $out
}

# Tian's injection at break K, DRIVER side to LOAD side: a series voltage
# (from the global node tianvK) behind an ammeter, and a current into the
# load side (from tianiK). The bench drives tianvK and tianiK.
proc ota::tian {k driver load} {
    return [list \
        "Vtianam$k $driver tianm$k 0" \
        "Etian$k tianm$k $load tianv$k 0 1" \
        "Gtian$k 0 $load tiani$k 0 1"]
}

# Bench lines that drive the injections of COUNT breaks, all off.
proc ota::tian_sources {count} {
    set lines [list ".global [join [lmap k [lseq $count] {string cat tianv$k " " tiani$k}]]"]
    foreach k [lseq $count] {
        lappend lines "Vtv$k tianv$k 0 dc 0 ac 0" "Vti$k tiani$k 0 dc 0 ac 0"
    }
    return [join $lines \n]
}

proc ota::lseq {count} {
    set out {}
    for {set k 1} {$k <= $count} {incr k} { lappend out $k }
    return $out
}

# Control lines of Tian's two runs for one mode. BREAKS lists driver and
# load net pairs inside the instance PATH (xana.xota), SIGNS the sign of the
# injection at each; the breaks are averaged with those signs. The voltage
# run writes vy (driver) and vx (load) to NAME_v.txt, the current run the
# current through the series sources (it) to NAME_i.txt.
proc ota::tian_runs {path breaks signs name} {
    set count [llength $signs]
    if {[llength $breaks] != 2 * $count} { error "[llength $breaks] nets for $count breaks" }
    set vy {}
    set vx {}
    set it {}
    set voltage {}
    set current {}
    set off {}
    foreach k [lseq $count] {driver load} $breaks sign $signs {
        lappend vy "($sign)*v($path.$driver)"
        lappend vx "($sign)*v($path.$load)"
        lappend it "($sign)*i(v.$path.vtianam$k)"
        lappend voltage "alter vtv$k ac = $sign"
        lappend current "alter vti$k ac = $sign"
        lappend off "alter vtv$k ac = 0" "alter vti$k ac = 0"
    }
    set lines $off
    lappend lines {*}$voltage "ac dec 40 1e4 1e10" \
        "let vy = ([join $vy +])/$count" "let vx = ([join $vx +])/$count" \
        "wrdata ${name}_v.txt vy vx" {*}$off {*}$current "ac dec 40 1e4 1e10" \
        "let it = ([join $it +])/$count" "wrdata ${name}_i.txt it" {*}$off
    return [join $lines \n]
}

# One element as a netlist line.
proc ota::line {element} {
    if {[dict get $element model] eq ""} {
        set words [regexp -all -inline {\S+} [dict get $element line]]
        set count [llength [dict get $element nodes]]
        return [join [list [lindex $words 0] {*}[dict get $element nodes] \
                          {*}[lrange $words [expr {$count + 1}] end]]]
    }
    set words [list [dict get $element name] {*}[dict get $element nodes] [dict get $element model]]
    dict for {key value} [dict get $element params] {
        lappend words $key=$value
    }
    return [join $words]
}

# The netlist text with subcircuit NAME written anew from ELEMENTS, and
# EXTRA lines added before its .ends.
proc ota::rewrite {text name ports elements extra} {
    set body [list ".subckt $name [join $ports]"]
    foreach element $elements {
        lappend body [line $element]
    }
    lappend body {*}$extra ".ends $name"
    set out {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            continue
        }
        if {$inside} {
            if {$first eq ".ends"} {
                set inside 0
                set done 1
                lappend out {*}$body
            }
            continue
        }
        lappend out $line
    }
    if {!$done} { error "no subcircuit $name to rewrite" }
    return [join $out \n]
}

# ---- figures ----------------------------------------------------------------

# Whether a word is a finite number (Tcl takes nan and inf for doubles).
proc ota::number {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# The smallest of a dict of figures, as {name value}.
proc ota::worst {figures} {
    if {![dict size $figures]} { error "no figures to compare" }
    set best ""
    dict for {name value} $figures {
        if {![number $value]} { error "$name is not a number: $value" }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Columns of an ngspice wrdata file written with wr_vecnames and
# wr_singlescale, as a dict header -> list. A complex vector gives two
# columns, NAME.re and NAME.im.
proc ota::columns {path} {
    if {![file exists $path]} { error "no data file $path" }
    set lines [split [string trim [load $path]] \n]
    if {[llength $lines] < 3} { error "$path holds fewer than two rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength [regexp -all -inline {\S+} [lindex $lines 1]]]
    set heads {}
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            lset heads end "$name.re"
            lappend heads "$name.im"
        } else {
            lappend heads $name
        }
        dict set seen $name 1
    }
    if {[llength $heads] != $width} { error "$path: [llength $heads] names for $width columns" }
    set data [dict create]
    foreach head $heads { dict set data $head {} }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { error "$path: a row of [llength $values] values, not $width" }
        foreach head $heads value $values {
            if {![number $value]} { error "$path: $value is not a number" }
            dict lappend data $head $value
        }
    }
    return $data
}

# Complex arithmetic on {re im} pairs.
proc ota::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc ota::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "division by zero" }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc ota::cadd {args} {
    set re 0.0
    set im 0.0
    foreach a $args {
        set re [expr {$re + [lindex $a 0]}]
        set im [expr {$im + [lindex $a 1]}]
    }
    return [list $re $im]
}

# Return ratio from Tian's two runs at one frequency: TV = -vdriver/vload
# from the voltage run, I the current through the series source in the
# current run. T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -I/(1 + I),
# multiplied out so that a gate-only load side (I -> -1) stays finite.
proc ota::return_ratio {tv i} {
    set one {1.0 0.0}
    set minus {-1.0 0.0}
    set top [cadd [cmul $minus [cmul $tv $i]] $minus [cmul $minus $i]]
    set bottom [cadd [cmul $tv [cadd $one $i]] $i {2.0 0.0}]
    return [cdiv $top $bottom]
}

# Phase margin of a return ratio given as lists of frequency, magnitude in
# dB and phase in degrees (any branch): the smallest 180 + phase over every
# crossing of 0 dB, with the frequency of that crossing, as a dict pm, ugf.
# The loop must be a negative feedback above unity at the first frequency.
proc ota::margin {freqs dbs phases} {
    set n [llength $freqs]
    if {$n < 2 || [llength $dbs] != $n || [llength $phases] != $n} {
        error "margin needs equal lists of two points or more"
    }
    # unwrap from the first point, taken within -180..180
    set first [expr {fmod([lindex $phases 0], 360.0)}]
    if {$first > 180} { set first [expr {$first - 360}] }
    if {$first <= -180} { set first [expr {$first + 360}] }
    set unwrapped [list $first]
    set offset [expr {$first - [lindex $phases 0]}]
    for {set k 1} {$k < $n} {incr k} {
        set raw [expr {[lindex $phases $k] + $offset}]
        set prior [lindex $unwrapped end]
        while {$raw - $prior > 180} { set raw [expr {$raw - 360}]; set offset [expr {$offset - 360}] }
        while {$raw - $prior < -180} { set raw [expr {$raw + 360}]; set offset [expr {$offset + 360}] }
        lappend unwrapped $raw
    }
    if {[lindex $dbs 0] <= 0} { error "the loop gain is below unity at [lindex $freqs 0] Hz" }
    if {abs($first) >= 90} { error "the loop is no negative feedback at [lindex $freqs 0] Hz (phase $first deg)" }
    set pm ""
    for {set k 1} {$k < $n} {incr k} {
        set a0 [lindex $dbs [expr {$k - 1}]]
        set a1 [lindex $dbs $k]
        if {$a0 * $a1 > 0 || $a0 == $a1} continue
        set share [expr {double($a0) / ($a0 - $a1)}]
        set p0 [lindex $unwrapped [expr {$k - 1}]]
        set f0 [lindex $freqs [expr {$k - 1}]]
        set phase [expr {$p0 + $share * ([lindex $unwrapped $k] - $p0)}]
        set frequency [expr {$f0 * pow(double([lindex $freqs $k]) / $f0, $share)}]
        if {$pm eq "" || 180 + $phase < $pm} {
            set pm [expr {180 + $phase}]
            set ugf $frequency
        }
    }
    if {$pm eq ""} { error "the loop gain never crosses unity" }
    return [dict create pm $pm ugf $ugf]
}

# Phase margin from Tian's two runs written by wrdata: VOLTAGE holds the
# driver and load voltages (vy, vx) of the voltage run, CURRENT the current
# through the series source (it) of the current run.
proc ota::tian_margin {voltage current} {
    set v [columns $voltage]
    set c [columns $current]
    foreach {data key} [list $v vy.re $v vx.re $c it.re $v frequency $c frequency] {
        if {![dict exists $data $key]} { error "no column $key in Tian's data" }
    }
    set freqs [dict get $v frequency]
    if {$freqs ne [dict get $c frequency]} { error "Tian's two runs differ in frequency" }
    set dbs {}
    set phases {}
    foreach yr [dict get $v vy.re] yi [dict get $v vy.im] xr [dict get $v vx.re] xi [dict get $v vx.im] \
            ir [dict get $c it.re] ii [dict get $c it.im] {
        set tv [cdiv [list [expr {-$yr}] [expr {-$yi}]] [list $xr $xi]]
        lassign [return_ratio $tv [list $ir $ii]] tr ti
        lappend dbs [expr {20*log10(hypot($tr, $ti))}]
        lappend phases [expr {atan2($ti, $tr)*180/acos(-1)}]
    }
    return [margin $freqs $dbs $phases]
}

# ---- running ngspice --------------------------------------------------------

# Run DECK in batch in its own folder; its output goes beside it (.log,
# and .err for the messages, kept apart so that none lands inside a printed
# number). A non-zero exit, an error line or a missing data file (ARGS) is
# an error. Returns the printed text.
proc ota::simulate {deck args} {
    set folder [file dirname [file normalize $deck]]
    set log [file rootname [file normalize $deck]].log
    set here [pwd]
    cd $folder
    set errors [file rootname $log].err
    set status [catch {exec ngspice -b [file tail $deck] > $log 2> $errors} message]
    cd $here
    set text [load $log]
    append text \n [load $errors]
    set pattern {(?n)^\s*(Error|ERROR|Fatal|FATAL|error:).*$|^.*simulation\(s\) aborted.*$|^.*interrupted due to error.*$|^.*Timestep too small.*$|^.*no such command.*$|^.*Unable to open.*$}
    if {[regexp $pattern $text found]} {
        error "ngspice failed on [file tail $deck]: [string trim $found]; see $log"
    }
    if {$status} { error "ngspice failed on [file tail $deck]: $message; see $log" }
    foreach path $args {
        if {![file exists [file join $folder $path]]} { error "ngspice wrote no $path; see $log" }
    }
    return $text
}

# Figures printed as "name = number" by a deck, as a dict.
proc ota::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [number $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# ---- the bench's setting ----------------------------------------------------

# Environment of a command bench: header, netlist and run folder.
proc ota::setting {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} { error "$name names no readable file: $::env($name)" }
    }
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)]
}

proc ota::load {path} {
    set f [open $path]
    set text [::read $f]
    close $f
    return $text
}

proc ota::save {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# The deck's default mode (bw = 0, the 10 MHz mode), left out where the
# header that signoff wrote sets bw for a row's `at`, since a later .param
# would override the header's.
proc ota::mode_default {} {
    if {[info exists ::env(SIGNOFF_HEADER)] && [file readable $::env(SIGNOFF_HEADER)]} {
        if {[regexp -line -nocase {^\s*\.param\s+bw\s*=} [load $::env(SIGNOFF_HEADER)]]} {
            return "* bw set by the header"
        }
    }
    return ".param bw=0"
}

# The channel at its operating point, as every bench has it: britia_ana
# with the bench's mixer, the next stage's 0.5 pF a side, the DAC at reset
# code and the comparator idle. SIGNAL is the source line pair's tail (the
# sigp/sign values).
proc ota::channel {{signal "dc 0"} {negative ""}} {
    if {$negative eq ""} { set negative $signal }
    return [join [list \
        "Vdd vdd 0 {vdd}" \
        "Iref vdd iref 10u" \
        "Vd5 d5 0 {vdd}" \
        "Vd4 d4 0 0" \
        "Vd3 d3 0 0" \
        "Vd2 d2 0 0" \
        "Vd1 d1 0 0" \
        "Vd0 d0 0 0" \
        "Vclkc clkc 0 0" \
        "Vsigp sigp mixcm $signal" \
        "Vsign sign mixcm $negative" \
        "Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}" \
        "Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana" \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p" \
        [mode_default] \
        "Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}" \
        "Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}" \
        "Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg"] \n]
}
