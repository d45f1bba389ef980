# ----------------------------------------------------------------------------
# model_fit.tcl: fits and readers for the channel's Verilog-A model
# ----------------------------------------------------------------------------
# The OTA's response is fitted as the model writes it,
#   A(f) = a0 (1 + j f/fz) / ((1 + j f/fp1) (1 + j f/fp2)),
# by least squares on the complex relative error w (A/H - 1).

namespace eval fit {}

# ---- the model's equations --------------------------------------------------

# A(f) as {re im} for a dict holding a0, fp1, fp2 and fz.
proc fit::ota_response {params f} {
    set a0 [dict get $params a0]
    set z [expr {double($f) / [dict get $params fz]}]
    set p [expr {double($f) / [dict get $params fp1]}]
    set q [expr {double($f) / [dict get $params fp2]}]
    # (1 + jp)(1 + jq) = (1 - pq) + j(p + q)
    set dr [expr {1.0 - $p*$q}]
    set di [expr {$p + $q}]
    set d [expr {$dr*$dr + $di*$di}]
    return [list [expr {$a0 * ($dr + $z*$di) / $d}] [expr {$a0 * ($z*$dr - $di) / $d}]]
}

# Weight of each frequency: the largest weight among the bands (fmin fmax
# weight) that hold it, 0 outside every band.
proc fit::weights {freqs bands} {
    if {[llength $bands] % 3} { error "bands come as fmin fmax weight" }
    lmap f $freqs {
        set w 0.0
        foreach {low high weight} $bands {
            if {$f >= $low && $f <= $high && $weight > $w} { set w [expr {double($weight)}] }
        }
        set w
    }
}

# ---- response fit -----------------------------------------------------------

# Least-squares fit of A(f) to the responses H (a list of {re im}) at FREQS
# with WEIGHTS. Returns a dict a0 fp1 fp2 fz (fp1 below fp2), rms_error
# (the weighted rms of |A/H - 1|), rms_db (the same for the magnitude in
# dB) and iterations. A fit whose rms_error exceeds LIMIT fails.
proc fit::ota {freqs responses weights {limit 0.2}} {
    set n [llength $freqs]
    if {$n == 0 || [llength $responses] != $n || [llength $weights] != $n} {
        error "the fit needs equal lists of frequencies, responses and weights"
    }
    set points {}
    foreach f $freqs h $responses w $weights {
        if {[llength $h] != 2} { error "a response is not a complex pair: $h" }
        lassign $h hr hi
        foreach value [list $f $hr $hi $w] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number in the response: $value"
            }
        }
        if {$f <= 0} { error "a frequency is not positive: $f" }
        if {$w > 0} {
            if {$hr == 0 && $hi == 0} { error "the response is zero at $f Hz" }
            lappend points [list [expr {double($f)}] [expr {double($hr)}] [expr {double($hi)}] [expr {double($w)}]]
        }
    }
    if {[llength $points] < 8} { error "[llength $points] weighted points are too few for four parameters" }

    # Levenberg-Marquardt from two starts, the better end kept: the linear
    # start can land near a shallow minimum far from the response
    set best {}
    set failures {}
    foreach guess [list [start $points] [magnitude_start $points]] {
        set q [lmap key {a0 fp1 fp2 fz} { expr {log([dict get $guess $key])} }]
        if {[catch {descend $points $q} found]} {
            lappend failures $found
            continue
        }
        if {![llength $best] || [lindex $found 1] < [lindex $best 1]} { set best $found }
    }
    if {![llength $best]} { error [lindex $failures 0] }
    lassign $best q cost iteration

    lassign [lmap value $q { expr {exp($value)} }] a0 fp1 fp2 fz
    if {$fp1 > $fp2} { lassign [list $fp2 $fp1] fp1 fp2 }
    set result [dict create a0 $a0 fp1 $fp1 fp2 $fp2 fz $fz]
    foreach value [dict values $result] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "the response fit ended on a value that is no positive number"
        }
    }

    # weighted rms errors
    set sum 0.0
    set total 0.0
    foreach point $points {
        set total [expr {$total + [lindex $point 3]**2}]
    }
    set rms_error [expr {sqrt($cost / $total)}]
    if {$rms_error > $limit} {
        error [format "the response fit is poor: rms relative error %.3g against %.3g" $rms_error $limit]
    }
    set sum 0.0
    foreach point $points {
        lassign $point f hr hi w
        lassign [ota_response $result $f] mr mi
        set db [expr {20*log10(hypot($mr, $mi) / hypot($hr, $hi))}]
        set sum [expr {$sum + $w*$w*$db*$db}]
    }
    dict set result rms_error $rms_error
    dict set result rms_db [expr {sqrt($sum / $total)}]
    dict set result iterations $iteration
    return $result
}

# Levenberg-Marquardt descent of the cost from the parameters' logarithms Q.
# Returns {q cost iterations}.
proc fit::descend {points q} {
    set cost [cost $points $q]
    set lambda 1e-3
    set converged 0
    for {set iteration 1} {$iteration <= 2000} {incr iteration} {
        lassign [normal $points $q] matrix gradient
        set improved 0
        while {$lambda < 1e12} {
            set damped $matrix
            for {set i 0} {$i < 4} {incr i} {
                set diagonal [lindex $matrix $i $i]
                lset damped $i $i [expr {$diagonal * (1 + $lambda) + 1e-30}]
            }
            set step [solve $damped [lmap g $gradient { expr {-$g} }]]
            set trial [lmap value $q delta $step { expr {$value + $delta} }]
            # a step that overflows counts as no improvement
            if {[catch {cost $points $trial} trial_cost]} { set trial_cost Inf }
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set lambda [expr {$lambda * 4}]
        }
        if {!$improved} { set converged 1; break }
        set drop [expr {($cost - $trial_cost) / $cost}]
        set q $trial
        set cost $trial_cost
        set lambda [expr {max($lambda / 3, 1e-9)}]
        set largest 0.0
        foreach delta $step { set largest [expr {max($largest, abs($delta))}] }
        if {$largest < 1e-9 || $drop < 1e-13} { set converged 1; break }
    }
    if {!$converged} { error "the response fit did not converge in 2000 iterations" }
    return [list $q $cost $iteration]
}

# Starting point by Sanathanan and Koerner's iteration on the linear form
# N - H D = 0, N = n0 + n1 x, D = 1 + d1 x + d2 x^2, x = j f/f0.
proc fit::start {points} {
    set f0 1e7
    set previous [lmap point $points { list 1.0 0.0 }]
    for {set pass 0} {$pass < 6} {incr pass} {
        set rows {}
        set rhs {}
        foreach point $points d $previous {
            lassign $point f hr hi w
            set y [expr {$f / $f0}]
            lassign $d dr di
            set scale [expr {$w / (hypot($hr, $hi) * hypot($dr, $di))}]
            lappend rows [list $scale 0.0 [expr {$scale*$hi*$y}] [expr {$scale*$hr*$y*$y}]]
            lappend rhs [expr {$scale*$hr}]
            lappend rows [list 0.0 [expr {$scale*$y}] [expr {-$scale*$hr*$y}] [expr {$scale*$hi*$y*$y}]]
            lappend rhs [expr {$scale*$hi}]
        }
        lassign [least_squares $rows $rhs] n0 n1 d1 d2
        set previous [lmap point $points {
            set y [expr {[lindex $point 0] / $f0}]
            list [expr {1.0 - $d2*$y*$y}] [expr {$d1*$y}]
        }]
    }

    # poles and zero of the linear fit, else a guess from the magnitude
    set a0 $n0
    set fz [expr {$n1 != 0 && $n0/$n1 > 0 ? $f0*$n0/$n1 : 100*$f0}]
    set discriminant [expr {$d1*$d1 - 4*$d2}]
    if {$d1 > 0 && $d2 > 0 && $discriminant > 0} {
        set root [expr {sqrt($discriminant)}]
        set fp1 [expr {$f0 * 2 / ($d1 + $root)}]
        set fp2 [expr {$f0 * ($d1 + $root) / (2*$d2)}]
    } elseif {$d2 > 0} {
        set fp1 [expr {0.5 * $f0 / sqrt($d2)}]
        set fp2 [expr {2.0 * $f0 / sqrt($d2)}]
    } else {
        return [magnitude_start $points]
    }
    set guess [dict create a0 $a0 fp1 $fp1 fp2 $fp2 fz $fz]
    foreach value [dict values $guess] {
        if {$value > 0 && $value < 1e30} continue
        return [magnitude_start $points]
    }
    return $guess
}

# Starting point from the magnitude alone: a0 at the lowest frequency, the
# first pole where it has fallen by 3 dB.
proc fit::magnitude_start {points} {
    lassign [lindex $points 0] f hr hi
    set a0 [expr {hypot($hr, $hi)}]
    set fp1 $f
    foreach point $points {
        lassign $point f hr hi
        if {hypot($hr, $hi) < $a0 / sqrt(2)} { set fp1 $f; break }
    }
    return [dict create a0 $a0 fp1 $fp1 fp2 [expr {30*$fp1}] fz [expr {100*$fp1}]]
}

# Weighted sum of |A/H - 1|^2 at the parameters' logarithms Q.
proc fit::cost {points q} {
    set params [dict create a0 [expr {exp([lindex $q 0])}] fp1 [expr {exp([lindex $q 1])}] \
                    fp2 [expr {exp([lindex $q 2])}] fz [expr {exp([lindex $q 3])}]]
    set sum 0.0
    foreach point $points {
        lassign $point f hr hi w
        lassign [ota_response $params $f] mr mi
        set h2 [expr {$hr*$hr + $hi*$hi}]
        set er [expr {($mr*$hr + $mi*$hi)/$h2 - 1}]
        set ei [expr {($mi*$hr - $mr*$hi)/$h2}]
        set sum [expr {$sum + $w*$w*($er*$er + $ei*$ei)}]
    }
    return $sum
}

# Gauss-Newton matrix J'J and gradient J'r at Q. With R = A/H, the
# derivatives of R by ln a0, ln fp1, ln fp2 and ln fz are R times 1,
# jp/(1 + jp), jq/(1 + jq) and -jz/(1 + jz).
proc fit::normal {points q} {
    lassign [lmap value $q { expr {exp($value)} }] a0 fp1 fp2 fz
    set params [dict create a0 $a0 fp1 $fp1 fp2 $fp2 fz $fz]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set gradient [lrepeat 4 0.0]
    foreach point $points {
        lassign $point f hr hi w
        lassign [ota_response $params $f] mr mi
        set h2 [expr {$hr*$hr + $hi*$hi}]
        set rr [expr {($mr*$hr + $mi*$hi)/$h2}]
        set ri [expr {($mi*$hr - $mr*$hi)/$h2}]
        set columns [list [list 1.0 0.0]]
        foreach x [list [expr {$f/$fp1}] [expr {$f/$fp2}]] {
            # jx/(1 + jx) = (x^2 + jx)/(1 + x^2)
            lappend columns [list [expr {$x*$x/(1 + $x*$x)}] [expr {$x/(1 + $x*$x)}]]
        }
        set z [expr {$f/$fz}]
        lappend columns [list [expr {-$z*$z/(1 + $z*$z)}] [expr {-$z/(1 + $z*$z)}]]
        set jr {}
        set ji {}
        foreach column $columns {
            lassign $column cr ci
            lappend jr [expr {$w*($rr*$cr - $ri*$ci)}]
            lappend ji [expr {$w*($rr*$ci + $ri*$cr)}]
        }
        set er [expr {$w*($rr - 1)}]
        set ei [expr {$w*$ri}]
        for {set i 0} {$i < 4} {incr i} {
            set a [lindex $jr $i]
            set b [lindex $ji $i]
            lset gradient $i [expr {[lindex $gradient $i] + $a*$er + $b*$ei}]
            for {set k 0} {$k < 4} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] + $a*[lindex $jr $k] + $b*[lindex $ji $k]}]
            }
        }
    }
    return [list $matrix $gradient]
}

# ---- linear algebra ---------------------------------------------------------

# Solution of the square system MATRIX x = RHS by Gaussian elimination with
# partial pivoting.
proc fit::solve {matrix rhs} {
    set n [llength $rhs]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $c]) > abs([lindex $rows $pivot $c])} { set pivot $r }
        }
        if {[lindex $rows $pivot $c] == 0} { error "singular system" }
        set swap [lindex $rows $c]
        lset rows $c [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set row [lindex $rows $r]
            set factor [expr {[lindex $row $c] / [lindex $head $c]}]
            lset rows $r [lmap a $row b $head { expr {$a - $factor*$b} }]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set row [lindex $rows $r]
        set sum [lindex $row $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $row $c]*[lindex $x $c]}]
        }
        lset x $r [expr {$sum / [lindex $row $r]}]
    }
    return $x
}

# Least-squares solution of the overdetermined ROWS x = RHS, by the normal
# equations with the columns scaled to unit norm.
proc fit::least_squares {rows rhs} {
    set n [llength [lindex $rows 0]]
    set norms [lrepeat $n 0.0]
    foreach row $rows {
        set norms [lmap s $norms a $row { expr {$s + $a*$a} }]
    }
    set norms [lmap s $norms { expr {$s > 0 ? sqrt($s) : 1.0} }]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set vector [lrepeat $n 0.0]
    foreach row $rows b $rhs {
        set row [lmap a $row s $norms { expr {$a/$s} }]
        for {set i 0} {$i < $n} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i]*$b}]
            for {set k 0} {$k < $n} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] + [lindex $row $i]*[lindex $row $k]}]
            }
        }
    }
    return [lmap x [solve $matrix $vector] s $norms { expr {$x/$s} }]
}

# ---- readers ----------------------------------------------------------------

# Frequencies and complex responses of a wrdata file that holds the vector
# NAME (wr_vecnames, wr_singlescale): a dict freqs, responses.
proc fit::response {path name} {
    set data [ota::columns $path]
    foreach key [list frequency $name.re $name.im] {
        if {![dict exists $data $key]} { error "$path has no column $key" }
    }
    set freqs [dict get $data frequency]
    set previous 0
    foreach f $freqs {
        if {$f <= $previous} { error "$path: the frequencies do not rise at $f" }
        set previous $f
    }
    set responses [lmap re [dict get $data $name.re] im [dict get $data $name.im] { list $re $im }]
    return [dict create freqs $freqs responses $responses]
}

# The named figures of a deck's printed text, each required.
proc fit::figures {text names} {
    set found [ota::figures $text]
    set out [dict create]
    foreach name $names {
        if {![dict exists $found $name]} { error "the deck printed no $name" }
        dict set out $name [dict get $found $name]
    }
    return $out
}

# ---- parameters from block runs ---------------------------------------------

# Share of an input-referred step that the model's own loop passes to the
# output at DC, with source resistance RSRC per side: 1/(1 + (1 + rf/rsrc)/a0).
proc fit::loop_share {a0 rf rsrc} {
    foreach value [list $a0 $rf $rsrc] {
        if {![string is double -strict $value] || $value <= 0} { error "not a positive number: $value" }
    }
    expr {1.0 / (1.0 + (1.0 + double($rf)/$rsrc) / $a0)}
}

# DAC unit current from the outputs at codes 0 and 63, which lie
# 126 Rf Iu SHARE apart.
proc fit::unit_current {vout_code0 vout_code63 rf share} {
    if {$rf <= 0} { error "Rf is not positive: $rf" }
    set iu [expr {($vout_code0 - $vout_code63) / (126.0 * $rf * $share)}]
    if {$iu <= 0} { error "the output does not fall from code 0 to code 63" }
    return $iu
}

# Offset with the DAC taken out: at the reset code (32) the output is
# SHARE (vos + Rf Iu (63 - 64)).
proc fit::offset {vout_reset iu rf share} {
    expr {$vout_reset / $share + $rf * $iu}
}

# The cubic coefficient that moves the model's HD3 from MODEL to TARGET
# (dBc): HD3 is proportional to a3 while the distortion is weak.
proc fit::cubic {a3 model target} {
    foreach value [list $a3 $model $target] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "not a number: $value"
        }
    }
    if {$a3 <= 0} { error "a3 is not positive: $a3" }
    if {$model >= 0 || $target >= 0} { error "an HD3 at or above the fundamental" }
    expr {$a3 * pow(10, ($target - $model) / 20.0)}
}

# Magnitude of the error in dB between two transimpedances.
proc fit::error_db {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "a transimpedance is no positive number: $value"
        }
    }
    expr {abs(20*log10(double($model) / $transistors))}
}

# The largest of a dict of figures, as {name value}.
proc fit::largest {figures} {
    if {![dict size $figures]} { error "no figures to compare" }
    set best ""
    dict for {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is not a number: $value"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# ---- input and feedback networks --------------------------------------------

# Rf, Cf and the series resistance of Cf's branch from britia_fb's
# admittance: its conductance G_LOW at a low frequency, and Y = YRE + j YIM
# at FREQUENCY. The branch Y - 1/Rf is taken as Cf in series with rsw. A
# series resistance below zero, which the resistor's own spread capacitance
# can leave where no switch is on, is taken as zero. Returns a dict rf cf
# rsw.
proc fit::feedback {g_low yre yim frequency} {
    foreach value [list $g_low $yre $yim $frequency] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "not a number: $value"
        }
    }
    if {$g_low <= 0} { error "the feedback network conducts no current at a low frequency" }
    if {$frequency <= 0} { error "a frequency is not positive: $frequency" }
    set rf [expr {1.0 / $g_low}]
    set br [expr {double($yre) - $g_low}]
    set bi [expr {double($yim)}]
    if {$bi <= 0} { error "the feedback network is not capacitive at $frequency Hz" }
    # Z = 1/(br + j bi) = rsw - j/(w cf)
    set d [expr {$br*$br + $bi*$bi}]
    set rsw [expr {max(0.0, $br / $d)}]
    set cf [expr {$d / (2 * acos(-1) * $frequency * $bi)}]
    return [dict create rf $rf cf $cf rsw $rsw]
}

# The OTA's input admittance Y (a list of {re im}) fitted as the model
# writes it, j w (cin + cc (1 + H)), with H the open-loop response: cin to
# ground and cc from each input to the output that H drives. The error is
# weighed against the admittance that the feedback network shows the same
# input in the closed loop, (1/rf + j w cf)(1 + H), from FMIN to FMAX.
# Returns a dict cin cc.
proc fit::input {freqs responses admittances fmin fmax rf cf} {
    set n [llength $freqs]
    if {$n == 0 || [llength $responses] != $n || [llength $admittances] != $n} {
        error "the input fit needs equal lists of frequencies, responses and admittances"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    set rhs {}
    foreach f $freqs h $responses y $admittances {
        foreach value [list $f {*}$h {*}$y] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number in the input admittance: $value"
            }
        }
        if {$f < $fmin || $f > $fmax} continue
        lassign $h hr hi
        lassign $y yr yi
        set w [expr {2 * $pi * $f}]
        # weight 1/|(1/rf + j w cf)(1 + H)|
        set scale [expr {1.0 / (hypot(1.0/$rf, $w*$cf) * hypot(1 + $hr, $hi))}]
        # j w cin + j w cc (1 + hr + j hi) = -w cc hi + j w (cin + cc (1 + hr))
        lappend rows [list 0.0 [expr {-$scale*$w*$hi}]]
        lappend rhs [expr {$scale*$yr}]
        lappend rows [list [expr {$scale*$w}] [expr {$scale*$w*(1 + $hr)}]]
        lappend rhs [expr {$scale*$yi}]
    }
    if {[llength $rows] < 4} { error "too few frequencies from $fmin to $fmax Hz for the input fit" }
    lassign [least_squares $rows $rhs] cin cc
    return [dict create cin $cin cc $cc]
}
