#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl: the datasheet's plots from the benches' runs
# ----------------------------------------------------------------------------

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ slow_cold slow_hot fast_cold}
    variable config signoff/britia.toml
}

# ---- reading ----------------------------------------------------------------

proc plots::load {path} {
    if {![file exists $path]} { error "no file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# A finite decimal number (nan and inf are not).
proc plots::number {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[regexp -nocase {nan|inf} $text]} { return 0 }
    return 1
}

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict name -> list. The scale (time or frequency) comes
# first, then NAMES, each one real column. A complex vector writes two
# columns under one name and is refused.
proc plots::columns {path names} {
    set lines [split [string trim [load $path]] \n]
    if {[llength $lines] < 3} { error "$path holds fewer than two rows" }
    set heads [regexp -all -inline {\S+} [lindex $lines 0]]
    set scale [lindex $heads 0]
    if {$scale ni {time frequency}} { error "$path: first column is '$scale', not time or frequency" }
    foreach name $names {
        set count [llength [lsearch -all -exact $heads $name]]
        if {$count == 0} { error "$path: no column $name" }
        if {$count > 1} { error "$path: $name is complex (two columns)" }
    }
    set width [llength $heads]
    set data [dict create]
    foreach head $heads { dict set data $head {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path:$number: [llength $values] values, not $width"
        }
        foreach head $heads value $values {
            if {![number $value]} { error "$path:$number: '$value' is not a number" }
            dict lappend data $head $value
        }
    }
    set previous -Inf
    foreach x [dict get $data $scale] {
        if {$x <= $previous} { error "$path: $scale does not rise at $x" }
        set previous $x
    }
    set result [dict create $scale [dict get $data $scale]]
    foreach name $names { dict set result $name [dict get $data $name] }
    return $result
}

# ---- reading a curve ---------------------------------------------------------

# Y at X on the curve XS, YS, interpolated linearly in log10 of X.
proc plots::at {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "a curve needs two points or more" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the curve, [lindex $xs 0] to [lindex $xs end]"
    }
    set lx [expr {log10($x)}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 < $x} continue
        set x0 [lindex $xs [expr {$i - 1}]]
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        set l0 [expr {log10($x0)}]
        set l1 [expr {log10($x1)}]
        return [expr {$y0 + ($y1 - $y0)*($lx - $l0)/($l1 - $l0)}]
    }
}

# First X above which the curve falls through LEVEL, interpolated in log10
# of X; an error if it never does.
proc plots::falls {xs ys level} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 >= $level && $y1 < $level} {
            set l0 [expr {log10([lindex $xs [expr {$i - 1}]])}]
            set l1 [expr {log10([lindex $xs $i])}]
            return [expr {10**($l0 + ($l1 - $l0)*($y0 - $level)/($y0 - $y1))}]
        }
    }
    error "the curve never falls through $level"
}

# ---- trim sequence ----------------------------------------------------------

# The codes that the trim held for HOLD seconds or longer, in order, as a
# list of {time code}. Shorter runs (bits caught mid-edge) are dropped, and
# a held code starts at its first run since the previous held code.
proc plots::codes {times codes {hold 20e-9}} {
    set runs {}
    set start [lindex $times 0]
    set current [lindex $codes 0]
    foreach t [lrange $times 1 end] code [lrange $codes 1 end] {
        if {$code == $current} continue
        lappend runs [list $start $current [expr {$t - $start}]]
        set start $t
        set current $code
    }
    lappend runs [list $start $current [expr {[lindex $times end] - $start}]]

    set steps {}
    set short {}
    foreach run $runs {
        lassign $run start code length
        if {$length < $hold} {
            lappend short $run
            continue
        }
        if {[llength $steps] && [lindex $steps end 1] == int($code)} {
            set short {}
            continue
        }
        foreach earlier $short {
            if {[lindex $earlier 1] == $code} {
                set start [lindex $earlier 0]
                break
            }
        }
        lappend steps [list $start [expr {int($code)}]]
        set short {}
    }
    return $steps
}

# Times at which done (0 to 1) rises through 0.5, interpolated.
proc plots::rises {times dones} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set d0 [lindex $dones [expr {$i - 1}]]
        set d1 [lindex $dones $i]
        if {$d0 < 0.5 && $d1 >= 0.5} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0)*(0.5 - $d0)/($d1 - $d0)}]
        }
    }
    return $found
}

# ---- two-tone record ---------------------------------------------------------

# runs/iip3.csv as a dict corner -> list of {iin_ua fund_dbv im3_dbv}, in
# the order of the file.
proc plots::iip3_read {path} {
    set lines [split [string trim [load $path]] \n]

    # the generator's own comment lines ahead of the header
    set skipped 0
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr skipped
    }
    set header [string map {" " ""} [lindex $lines 0]]
    if {$header ne "corner,iin_ua,fund_dbv,im3_dbv"} {
        error "$path: header '[lindex $lines 0]', not corner,iin_ua,fund_dbv,im3_dbv"
    }
    set record [dict create]
    set number [expr {$skipped + 1}]
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split [string map {" " ""} $line] ,]
        if {[llength $fields] != 4} { error "$path:$number: [llength $fields] fields, not 4" }
        lassign $fields corner iin fund im3
        if {![regexp {^[A-Za-z_]\w*$} $corner]} { error "$path:$number: '$corner' is not a corner" }
        foreach value [list $iin $fund $im3] {
            if {![number $value]} { error "$path:$number: '$value' is not a number" }
        }
        if {$iin <= 0} { error "$path:$number: input $iin uA is not above zero" }
        dict lappend record $corner [list $iin $fund $im3]
    }
    if {[dict size $record] == 0} { error "$path holds no rows" }
    return $record
}

# Intercept of one corner's rows. The rows with IM3 at least SPAN dB below
# the fundamental are fitted; their slopes must be near 1 and 3, or no
# intercept is given. The lines of slope 1 and 3 through their mean offsets
# cross at the intercept. Levels in dB of 1 uA (input) and dBV (output).
proc plots::intercept {rows {span 30}} {
    set used {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row iin fund im3
        if {$fund - $im3 >= $span} { lappend used [list [expr {20*log10($iin)}] $fund $im3] }
    }
    if {[llength $used] < 2} {
        error "fewer than two rows with IM3 $span dB or more below the fundamental"
    }
    set n [llength $used]
    set sx 0.0; set sf 0.0; set si 0.0
    foreach row $used {
        lassign $row x f i
        set sx [expr {$sx + $x}]; set sf [expr {$sf + $f}]; set si [expr {$si + $i}]
    }
    set mx [expr {$sx/$n}]; set mf [expr {$sf/$n}]; set mi [expr {$si/$n}]
    set sxx 0.0; set sxf 0.0; set sxi 0.0
    foreach row $used {
        lassign $row x f i
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set sxf [expr {$sxf + ($x - $mx)*($f - $mf)}]
        set sxi [expr {$sxi + ($x - $mx)*($i - $mi)}]
    }
    if {$sxx <= 0} { error "the fitted rows share one input level" }
    set fund_slope [expr {$sxf/$sxx}]
    set im3_slope [expr {$sxi/$sxx}]
    if {abs($fund_slope - 1) > 0.2} {
        error [format "fundamental slope %.2f, not near 1: no intercept" $fund_slope]
    }
    if {abs($im3_slope - 3) > 0.5} {
        error [format "IM3 slope %.2f, not near 3: no intercept" $im3_slope]
    }
    set fund_offset [expr {$mf - $mx}]
    set im3_offset [expr {$mi - 3*$mx}]
    set iip3_db [expr {($fund_offset - $im3_offset)/2}]
    return [dict create iip3_dbua $iip3_db iip3_ua [expr {10**($iip3_db/20)}] \
                oip3_dbv [expr {$iip3_db + $fund_offset}] \
                fund_offset $fund_offset im3_offset $im3_offset \
                fund_slope $fund_slope im3_slope $im3_slope rows $n]
}

# ---- writing ----------------------------------------------------------------

# A gnuplot data file of one block a corner (index 0, 1, ...), each with
# the named columns of that corner's dict.
proc plots::blocks {path series names} {
    set f [open $path w]
    puts $f "# generated by scripts/plots.tcl"
    dict for {corner data} $series {
        puts $f "# $corner"
        set length [llength [dict get $data [lindex $names 0]]]
        for {set i 0} {$i < $length} {incr i} {
            set row {}
            foreach name $names { lappend row [lindex [dict get $data $name] $i] }
            puts $f [join $row " "]
        }
        puts $f "\n"
    }
    close $f
}

# gnuplot SCRIPT with VARIABLES (a dict) set as strings.
proc plots::gnuplot {script variables} {
    set settings {}
    dict for {name value} $variables { lappend settings "$name='$value'" }
    exec gnuplot -e [join $settings "; "] $script 2>@ stderr
}

# ---- runs -------------------------------------------------------------------

# signoff sim of BENCHES at CORNERS into OUT; the run's output is echoed.
proc plots::simulate {benches corners out} {
    variable config
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j 2 --out $out]
    puts "plots: [join $command]"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "signoff sim of [join $benches] failed"
    }
    puts $output
}

# The run folder of BENCH at CORNER under OUT.
proc plots::folder {out bench corner} {
    return [file join $out spec $bench $corner]
}

# ---- plots ------------------------------------------------------------------

proc plots::openloop {out data png stamp} {
    variable corners
    set series [dict create]
    foreach corner $corners {
        set columns [columns [file join [folder $out ota_ol $corner] ota_ol.txt] {adb aph}]
        dict set series $corner $columns
        set f [dict get $columns frequency]
        puts [format "plots: ota_ol %-9s gain at 10 MHz %6.2f dB, phase %7.1f deg" $corner \
                  [at $f [dict get $columns adb] 10e6] [at $f [dict get $columns aph] 10e6]]
    }
    blocks $data $series {frequency adb aph}
    gnuplot doc/plots/openloop.gp [dict create data $data output $png corners $corners stamp $stamp]
}

proc plots::transimpedance {out data png stamp} {
    variable corners
    set series [dict create]
    foreach corner $corners {
        set columns [columns [file join [folder $out zt ${corner}_bw_0] zt.txt] {zt_db zt_phase}]
        dict set series $corner $columns
        set f [dict get $columns frequency]
        set z [dict get $columns zt_db]
        puts [format "plots: zt     %-9s %6.2f dBOhm at 1 MHz, %6.2f at 5 MHz, -3 dB at %5.2f MHz" $corner \
                  [at $f $z 1e6] [at $f $z 5e6] [expr {[falls $f $z [expr {[lindex $z 0] - 3}]]/1e6}]]
    }
    blocks $data $series {frequency zt_db}
    gnuplot doc/plots/zt.gp [dict create data $data output $png corners $corners stamp $stamp]
}

# The three bandwidth modes at typ; the zt bench runs each mode (bw 0, 1, 2)
# for the bandwidth row.
proc plots::modes {out data png stamp} {
    set series [dict create]
    set names {}
    foreach bw {0 1 2} mode {10 20 40} {
        set columns [columns [file join [folder $out zt typ_bw_$bw] zt.txt] {zt_db zt_phase}]
        dict set series $mode $columns
        lappend names $mode
        set f [dict get $columns frequency]
        set z [dict get $columns zt_db]
        puts [format "plots: modes  %2d MHz    %6.2f dBOhm at 1 MHz, -3 dB at %5.2f MHz" $mode \
                  [at $f $z 1e6] [expr {[falls $f $z [expr {[lindex $z 0] - 3}]]/1e6}]]
    }
    blocks $data $series {frequency zt_db}
    gnuplot doc/plots/modes.gp [dict create data $data output $png modes $names stamp $stamp]
}

proc plots::trim {out data png stamp} {
    set columns [columns [file join [folder $out trim typ] trim.txt] {vdo dac vdone rstn}]
    set times [dict get $columns time]
    set rises [rises $times [dict get $columns vdone]]
    if {[llength $rises] == 0} { error "done never rose in the trim run" }
    set sequence {}
    foreach step [codes $times [dict get $columns dac]] {
        lappend sequence [format "%.2f us %d" [expr {[lindex $step 0]*1e6}] [lindex $step 1]]
    }
    puts "plots: trim   codes held: [join $sequence {, }]"
    puts "plots: trim   done rose at [join [lmap t $rises {format %.4f [expr {$t*1e6}]}] {, }] us"
    blocks $data [dict create typ $columns] {time vdo dac vdone rstn}
    gnuplot doc/plots/trim.gp [dict create data $data output $png stamp $stamp]
}

proc plots::iip3 {csv data png stamp} {
    if {![file exists $csv]} {
        error "no $csv (make iip3 writes it), so no IIP3 plot"
    }
    set record [iip3_read $csv]
    set names {}
    set fund_offsets {}
    set im3_offsets {}
    set intercepts {}
    set xs {}
    set ys {}
    set f [open $data w]
    puts $f "# generated by scripts/plots.tcl from $csv"
    dict for {corner rows} $record {
        set fit [intercept $rows]
        puts [format "plots: iip3   %-9s IIP3 %6.2f dBuA (%.1f uA a tone), OIP3 %6.2f dBV, slopes %.2f and %.2f" \
                  $corner [dict get $fit iip3_dbua] [dict get $fit iip3_ua] [dict get $fit oip3_dbv] \
                  [dict get $fit fund_slope] [dict get $fit im3_slope]]
        lappend names $corner
        lappend fund_offsets [format %.6g [dict get $fit fund_offset]]
        lappend im3_offsets [format %.6g [dict get $fit im3_offset]]
        lappend intercepts [format %.6g [dict get $fit iip3_dbua]]
        lappend xs [dict get $fit iip3_dbua]
        lappend ys [dict get $fit oip3_dbv]
        puts $f "# $corner"
        foreach row [lsort -real -index 0 $rows] {
            lassign $row iin fund im3
            set x [expr {20*log10($iin)}]
            puts $f [format "%.6g %.6g %.6g" $x $fund $im3]
            lappend xs $x
            lappend ys $fund $im3
        }
        puts $f "\n"
    }
    close $f
    set xlow [expr {floor([tcl::mathfunc::min {*}$xs]/10)*10 - 5}]
    set xhigh [expr {ceil([tcl::mathfunc::max {*}$xs]/10)*10 + 5}]
    set ylow [expr {floor([tcl::mathfunc::min {*}$ys]/10)*10 - 10}]
    set yhigh [expr {ceil([tcl::mathfunc::max {*}$ys]/10)*10 + 10}]
    gnuplot doc/plots/iip3.gp [dict create data $data output $png stamp $stamp \
                                   corners $names fund_offsets $fund_offsets \
                                   im3_offsets $im3_offsets intercepts $intercepts \
                                   xrange $xlow:$xhigh yrange $ylow:$yhigh]
}

# ---- main -------------------------------------------------------------------

proc plots::main {argv} {
    variable root
    set simulate 1
    if {$argv eq "-nosim"} {
        set simulate 0
    } elseif {[llength $argv]} {
        puts stderr "usage: plots.tcl ?-nosim?"
        return 2
    }
    cd $root
    if {[catch {exec gnuplot --version} version]} {
        puts stderr "plots.tcl: no gnuplot ($version)"
        return 1
    }
    set stamp "make plots, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    file mkdir build/plots
    set ac build/signoff/plots.ac
    set transient build/signoff/plots.trim
    set failed {}
    if {[catch {
        if {$simulate} { simulate {ota_ol zt} [set [namespace current]::corners] $ac }
        openloop $ac build/plots/openloop.dat doc/ota_gain.png $stamp
        transimpedance $ac build/plots/zt.dat doc/channel_zt.png $stamp
        modes $ac build/plots/modes.dat doc/modes_zt.png $stamp
    } message]} {
        puts stderr "plots: $message"
        lappend failed "open loop, transimpedance and modes"
    }
    if {[catch {
        if {$simulate} { simulate trim typ $transient }
        trim $transient build/plots/trim.dat doc/trim.png $stamp
    } message]} {
        puts stderr "plots: $message"
        lappend failed "trim"
    }
    if {[catch {
        iip3 runs/iip3.csv build/plots/iip3.dat doc/iip3.png $stamp
    } message]} {
        puts stderr "plots: $message"
        lappend failed "IIP3"
    }
    if {[llength $failed]} {
        puts stderr "plots: not made: [join $failed {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plots::main $argv]
}
