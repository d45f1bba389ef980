# ----------------------------------------------------------------------------
# settle.tcl: settling and offset of a toned output, each mode
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here ota_netlist.tcl]

namespace eval settle {
    # the settling band on v(outp) - v(outn)
    variable band 2e-3

    # A window has settled only if its compared span ends with this share of
    # a tone period in band, so that an error still growing or leaving the
    # band there is never read as a settling time.
    variable quiet 0.5
}

# ---- record -----------------------------------------------------------------

# The columns of the modes bench's record: time on a uniform grid, the
# differential output vd, the mode pins bw1 and bw0 over the supply, and the
# differential source voltage tone. Returns a dict of lists and the step dt.
proc settle::record {path} {
    set data [ota::columns $path]
    foreach name {time vd bw1 bw0 tone} {
        if {![dict exists $data $name]} { error "$path has no column $name" }
    }
    set times [dict get $data time]
    set dt [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$dt <= 0} { error "$path: time does not increase" }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $dt) > 1e-3 * $dt} {
            error "$path: time is not on a uniform grid near $time"
        }
        set previous $time
    }
    dict set data dt $dt
    return $data
}

# The mode of each row from its pins: 1 x is 40 MHz, 0 1 is 20 MHz, 0 0 is
# 10 MHz.
proc settle::modes {bw1 bw0} {
    lmap high $bw1 low $bw0 {
        expr {$high > 0.5 ? 40 : ($low > 0.5 ? 20 : 10)}
    }
}

# ---- windows ----------------------------------------------------------------

# The windows of a record, as {first last mode} row indices: from the first
# row where the tone is on to each change of mode, and from each change to
# the next or to the end. A change shorter than a tone period of PERIOD rows
# (the pins crossing one after the other) belongs to the window that follows.
proc settle::windows {modes tones period} {
    set peak 0.0
    foreach tone $tones { set peak [expr {max($peak, abs($tone))}] }
    if {$peak == 0} { error "the tone never starts" }
    set start -1
    foreach tone $tones {
        incr start
        if {abs($tone) > 1e-3 * $peak} break
    }

    # runs of one mode
    set runs {}
    set first $start
    set mode [lindex $modes $start]
    for {set i [expr {$start + 1}]} {$i < [llength $modes]} {incr i} {
        if {[lindex $modes $i] != $mode} {
            lappend runs [list $first [expr {$i - 1}] $mode]
            set first $i
            set mode [lindex $modes $i]
        }
    }
    lappend runs [list $first [expr {[llength $modes] - 1}] $mode]

    # short runs join the next
    set windows {}
    set carried -1
    foreach run $runs {
        lassign $run first last mode
        if {$carried >= 0} { set first $carried }
        if {$last - $first + 1 < $period} {
            set carried $first
            continue
        }
        set carried -1
        lappend windows [list $first $last $mode]
    }
    if {$carried >= 0} { error "the record ends within a tone period of a mode change" }
    return $windows
}

# One window of VALUES, rows FIRST to LAST, PERIOD rows a tone period. The
# last whole period is the reference. Every earlier row is compared with the
# row of the same phase there, so a periodic steady state gives zero and a
# settling error does not. Returns a dict: settle, rows from FIRST to just
# past the last row at least BAND off its reference (0 if none); kick, the
# largest difference; level, the mean over the reference period; settled, 0
# if a row in the last QUIET periods of the compared span was off.
proc settle::window {values first last period band quiet} {
    set count [expr {$last - $first + 1}]
    if {$count < 2 * $period} {
        error "a window of $count rows holds less than two tone periods of $period rows"
    }
    set reference [expr {$last - $period + 1}]
    set sum 0.0
    foreach value [lrange $values $reference $last] { set sum [expr {$sum + $value}] }
    set level [expr {$sum / $period}]

    set off -1
    set kick 0.0
    for {set i $first} {$i < $reference} {incr i} {
        set same [expr {$i + $period * (($reference - $i + $period - 1) / $period)}]
        set difference [expr {abs([lindex $values $i] - [lindex $values $same])}]
        set kick [expr {max($kick, $difference)}]
        if {$difference >= $band} { set off $i }
    }
    set settle [expr {$off < 0 ? 0 : $off - $first + 1}]
    set settled [expr {$off < $reference - round($quiet * $period) ? 1 : 0}]
    return [dict create settle $settle kick $kick level $level settled $settled]
}

# The tone's peak-to-peak amplitude at its own frequency over rows FIRST to
# FIRST + PERIOD - 1.
proc settle::amplitude {values first period} {
    set c 0.0
    set s 0.0
    for {set i 0} {$i < $period} {incr i} {
        set phase [expr {2 * acos(-1) * $i / $period}]
        set value [lindex $values [expr {$first + $i}]]
        set c [expr {$c + $value * cos($phase)}]
        set s [expr {$s + $value * sin($phase)}]
    }
    expr {4.0 * hypot($c, $s) / $period}
}

# ---- figures ----------------------------------------------------------------

# The figures of a record with a tone of FREQUENCY, as name value pairs in
# order: each window's offset (off10_mv, off40_mv, off20_mv, off10b_mv for
# a second visit), each step's settling time (settle1_us ...), the largest
# kick, the tone's vout_vpp in the first window and, only if every window
# settled, mode_settle_us and mode_offset_mv.
proc settle::figures {data frequency} {
    variable band
    variable quiet
    set dt [dict get $data dt]
    set period [expr {round(1.0 / ($frequency * $dt))}]
    if {abs($period * $dt * $frequency - 1) > 1e-3} {
        error "the grid of [format %g $dt] s holds no whole tone period"
    }
    set values [dict get $data vd]
    set windows [windows [modes [dict get $data bw1] [dict get $data bw0]] [dict get $data tone] $period]
    if {[llength $windows] < 2} { error "no mode step after the tone starts" }

    set figures {}
    set seen {}
    set steps {}
    set settles {}
    set levels {}
    set kick 0.0
    set settled 1
    for {set step 0} {$step < [llength $windows]} {incr step} {
        lassign [lindex $windows $step] first last mode
        set read [window $values $first $last $period $band $quiet]
        set name off$mode
        set visit [llength [lsearch -all $seen $mode]]
        if {$visit > 0} { append name [string index "abcdefgh" $visit] }
        lappend seen $mode
        lappend figures ${name}_mv [expr {1000 * [dict get $read level]}]
        lappend levels [expr {1000 * abs([dict get $read level])}]
        if {![dict get $read settled]} { set settled 0 }
        if {$step > 0} {
            set time [expr {1e6 * [dict get $read settle] * $dt}]
            lappend steps settle${step}_us $time
            lappend settles $time
            set kick [expr {max($kick, 1000 * [dict get $read kick])}]
        }
    }
    lappend figures {*}$steps kick_mv $kick
    lassign [lindex $windows 0] first last
    lappend figures vout_vpp [amplitude $values [expr {$last - $period + 1}] $period]
    if {$settled} {
        lappend figures mode_settle_us [tcl::mathfunc::max {*}$settles]
        lappend figures mode_offset_mv [tcl::mathfunc::max {*}$levels]
    }
    return [list $figures $settled]
}

proc settle::main {argv} {
    if {[llength $argv] != 2} { error "usage: settle.tcl RECORD FREQUENCY" }
    lassign $argv path frequency
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "the tone's frequency is not a number: $frequency"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [figures [record $path] $frequency] figures settled
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    if {!$settled} {
        puts "settle: a window was still off within half a period of its reference period; no mode_settle_us, no mode_offset_mv"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
