# ----------------------------------------------------------------------------
# settle.test: the modes bench's settling and offset read
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches settle.tcl]
set cases [file join $root tests cases]

# A record on a 0.1 us grid with a 1 MHz tone of 0.3 V peak from 0.5 us, so
# ten rows a period. STEPS lists {row pins level error} for each window from
# its first row: the pins as {bw1 bw0}, the window's offset in volts, and
# its settling error as {rows volts ...}, each run of error rows in turn.
# The tone's first nonzero row is 6.
proc record {steps rows} {
    set data [dict create dt 1e-7]
    foreach name {time vd bw1 bw0 tone} { dict set data $name {} }
    set index 0
    foreach step $steps {
        lassign $step first pins level errors
        dict set starts $first [list $pins $level $errors]
    }
    set pins {0 0}
    set level 0.0
    set errors {}
    set since 0
    for {set i 0} {$i < $rows} {incr i} {
        if {[dict exists $starts $i]} {
            lassign [dict get $starts $i] pins level errors
            set since $i
        }
        set error 0.0
        set offset [expr {$i - $since}]
        foreach {count value} $errors {
            if {$offset < $count} { set error $value; break }
            incr offset -$count
        }
        set time [expr {$i * 1e-7}]
        set tone [expr {$i < 5 ? 0.0 : 0.075 * sin(2 * acos(-1) * ($i - 5) / 10.0)}]
        dict lappend data time $time
        dict lappend data vd [expr {4 * $tone + $level + $error}]
        dict lappend data bw1 [lindex $pins 0]
        dict lappend data bw0 [lindex $pins 1]
        dict lappend data tone [expr {2 * $tone}]
    }
    return $data
}

# the rounded figures of a record
proc figures_of {data} {
    lassign [settle::figures $data 1e6] figures settled
    set rounded {}
    foreach {name value} $figures { lappend rounded $name [format %.4g $value] }
    list $rounded $settled
}

# 10, 40, 20 (one row with both pins low on the way) and 10 MHz; settling
# errors of 7, 4 and 2 rows off the band after the steps
set steps {
    {0   {0 0}  0.0015  {}}
    {40  {1 0} -0.0025  {7 0.005}}
    {80  {0 0}  0.0008  {4 -0.003 3 0.001}}
    {81  {0 1}  0.0008  {3 -0.003 3 0.001}}
    {120 {0 0}  0.004   {2 0.0025}}
}

# ---- known answers ------------------------------------------------------------

test settle-1 {steps, offsets and the tone's amplitude of a known record} -body {
    figures_of [record $steps 160]
} -result {{off10_mv 1.5 off40_mv -2.5 off20_mv 0.8 off10b_mv 4 settle1_us 0.7 settle2_us 0.4 settle3_us 0.2 kick_mv 5 vout_vpp 0.6 mode_settle_us 0.7 mode_offset_mv 4} 1}

test settle-2 {the windows: the tone's start, a short change joined to the next window} -body {
    set data [record $steps 160]
    settle::windows [settle::modes [dict get $data bw1] [dict get $data bw0]] [dict get $data tone] 10
} -result {{6 39 10} {40 79 40} {80 119 20} {120 159 10}}

test settle-3 {one window: an error in band after the steps is not settling} -body {
    set data [record $steps 160]
    dict map {name value} [settle::window [dict get $data vd] 80 119 10 2e-3 0.5] { format %.4g $value }
} -result {settle 4 kick 0.003 level 0.0008 settled 1}

test settle-4 {the worst step and the largest offset, in either order} -body {
    set late {
        {0   {0 0} -0.006  {}}
        {40  {1 0}  0.001  {2 0.004}}
        {80  {0 1}  0.002  {3 0.003}}
        {120 {0 0}  0.0005 {9 -0.006}}
    }
    set early {
        {0   {0 0}  0.0005 {}}
        {40  {1 0}  0.002  {9 -0.006}}
        {80  {0 1}  0.001  {3 0.003}}
        {120 {0 0} -0.006  {2 0.004}}
    }
    set figures {}
    foreach order [list $late $early] {
        set read [lindex [figures_of [record $order 160]] 0]
        lappend figures [dict get $read mode_settle_us] [dict get $read mode_offset_mv] [dict get $read kick_mv]
    }
    set figures
} -result {0.9 6 6 0.9 6 6}

test settle-5 {an error in a window's last half period before the reference leaves no row figure} -body {
    figures_of [record {
        {0   {0 0}  0.0015 {}}
        {40  {1 0} -0.0025 {26 0.0001 1 0.003}}
        {80  {0 1}  0.0008 {}}
        {120 {0 0}  0.004  {}}
    } 160]
} -result {{off10_mv 1.5 off40_mv -2.5 off20_mv 0.8 off10b_mv 4 settle1_us 2.7 settle2_us 0 settle3_us 0 kick_mv 3 vout_vpp 0.6} 0}

test settle-6 {a tone whose phase and gain move at a step is no settling error} -body {
    set data [record $steps 160]
    set values {}
    foreach value [dict get $data vd] tone [dict get $data tone] time [dict get $data time] {
        if {$time >= 4e-6 - 1e-9} {
            set phase [expr {2 * acos(-1) * 1e6 * ($time - 0.5e-6)}]
            set value [expr {$value - 2 * $tone + 0.2 * sin($phase + 0.1)}]
        }
        lappend values $value
    }
    dict set data vd $values
    lindex [figures_of $data] 0
} -result {off10_mv 1.5 off40_mv -2.5 off20_mv 0.8 off10b_mv 4 settle1_us 0.7 settle2_us 0.4 settle3_us 0.2 kick_mv 5 vout_vpp 0.6 mode_settle_us 0.7 mode_offset_mv 4}

# ---- records ----------------------------------------------------------------

test settle-7 {a record written as the bench writes it gives the known answer} -body {
    set data [settle::record [file join $cases modes_record.txt]]
    list [format %.4g [dict get $data dt]] [figures_of $data]
} -result {1e-07 {{off10_mv 1.5 off40_mv -2.5 off20_mv 0.8 off10b_mv 4 settle1_us 0.7 settle2_us 0.4 settle3_us 0.2 kick_mv 5 vout_vpp 0.6 mode_settle_us 0.7 mode_offset_mv 4} 1}}

test settle-8 {a missing, garbled, uneven or incomplete record fails} -body {
    set found {}
    foreach {name pattern} {
        modes_none.txt     {no data file *modes_none.txt}
        modes_garbled.txt  {*: nan is not a number}
        modes_uneven.txt   {*: time is not on a uniform grid near 3.1*e-06}
        modes_notone.txt   {* has no column tone}
    } {
        lappend found [catch {settle::record [file join $cases $name]} message] [string match $pattern $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test settle-9 {no tone, no step, a grid without whole periods, a window shorter than two periods} -body {
    set data [record $steps 160]
    set quiet [dict replace $data tone [lrepeat 160 0.0]]
    set still [dict replace $data bw1 [lrepeat 160 0] bw0 [lrepeat 160 0]]
    set short [record {{0 {0 0} 0 {}} {40 {1 0} 0 {}} {55 {0 1} 0 {}}} 80]
    list [catch {settle::figures $quiet 1e6} a] $a \
         [catch {settle::figures $still 1e6} b] $b \
         [catch {settle::figures $data 0.7e6} c] $c \
         [catch {settle::figures $short 1e6} d] $d
} -result {1 {the tone never starts} 1 {no mode step after the tone starts} 1 {the grid of 1e-07 s holds no whole tone period} 1 {a window of 15 rows holds less than two tone periods of 10 rows}}

test settle-10 {a change in the last period of the record fails} -body {
    catch {settle::figures [record {{0 {0 0} 0 {}} {40 {1 0} 0 {}} {75 {0 1} 0 {}}} 80] 1e6} message
    set message
} -result {the record ends within a tone period of a mode change}

cleanupTests
