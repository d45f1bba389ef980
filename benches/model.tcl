# ----------------------------------------------------------------------------
# model.tcl: the Verilog-A model fitted and held to the transistors
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here ota_netlist.tcl]
source [file join $here model_fit.tcl]

namespace eval model {
    variable root $ota::root

    # Modes: the pins bw1 bw0 and the nominal Cf per side. The nominal edge
    # 1/(2 pi rf_nominal Cf) is where the 20 and 40 MHz modes are held.
    variable modes {
        10  {{0 0}  8e-12}
        20  {{0 1}  4e-12}
        40  {{1 0}  2e-12}
    }
    variable rf_nominal 2e3

    # Fit bands (fmin fmax weight): 4 from 1 MHz to twice the mode's
    # frequency, where the closed loop's transimpedance is read, 2 over the
    # loop's crossover.
    variable bands {
        1e4  1e9  1
        1e6  @top@  4
        5e7  4e8  2
    }

    # starting cubic coefficient, corrected by one model run
    variable a3_start 0.1

    # the model's HD3 after the correction must lie this close (dB)
    variable hd3_tolerance 1.0

    # set, not fitted: output resistance per side, and the source
    # resistance per side that vos is read with
    variable fixed {ro 10 rsrc 1e3}

    # the parameters as printed, each mode's set first
    variable printed {
        a0_10  fp1_10  fp2_10  fz_10  cin_10  cc_10  cf_10  rsw_10
        a0_20  fp1_20  fp2_20  fz_20  cin_20  cc_20  cf_20  rsw_20
        a0_40  fp1_40  fp2_40  fz_40  cin_40  cc_40  cf_40  rsw_40
        a3     vos     vcm     rf     iu      idd    ro     rsrc
    }

    # differential output over the current into one summing node
    variable transimpedance {mag((v(outp) - v(outn))/(0.5*(i(v.xmix.vip) - i(v.xmix.vin))))}
}

# ---- modes ------------------------------------------------------------------

proc model::mode_names {} {
    dict keys $model::modes
}

proc model::edge {mode} {
    if {![dict exists $model::modes $mode]} { error "no mode $mode" }
    set cf [lindex [dict get $model::modes $mode] 1]
    expr {1.0 / (2 * acos(-1) * $model::rf_nominal * $cf)}
}

proc model::bands {mode} {
    if {![dict exists $model::modes $mode]} { error "no mode $mode" }
    string map [list @top@ [expr {2e6 * $mode}]] $model::bands
}

# Control lines that set the mode pins from the sources vbw1 and vbw0; the
# deck has set the string variable vh to the supply.
proc model::mode_lines {mode} {
    if {![dict exists $model::modes $mode]} { error "no mode $mode" }
    lassign [lindex [dict get $model::modes $mode] 0] bw1 bw0
    return [join [list \
        "alter vbw1 dc = [expr {$bw1 ? {$vh} : 0}]" \
        "alter vbw0 dc = [expr {$bw0 ? {$vh} : 0}]"] \n]
}

# ---- decks ------------------------------------------------------------------

# Reset code, source and load as in every channel bench. The source carries
# a 1.9 MHz sine whose amplitude the deck sets. The mode pins come from
# plain sources in both channels, so that the model's deck needs no kit.
proc model::channel_body {instance} {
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
        "Vbw1 bw1 0 0" \
        "Vbw0 bw0 0 0" \
        "Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0.01 1.9e6)" \
        "Vsign sign mixcm dc 0 ac -0.5 sin(0 -0.01 1.9e6)" \
        "Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}" \
        $instance \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p"] \n]
}

# The transimpedance at one frequency, printed as NAME.
proc model::transimpedance_lines {name frequency} {
    return [join [list \
        "ac lin 1 $frequency $frequency" \
        "let $name = $model::transimpedance" \
        "echo \"$name = \$&$name\""] \n]
}

# The -3 dB edge against the transimpedance at 100 kHz, printed as
# edge_mhz_MODE.
proc model::edge_lines {mode} {
    return [join [list \
        "ac dec 50 1e5 4e8" \
        "let zmag_$mode = $model::transimpedance" \
        "let zrel_$mode = zmag_$mode/zmag_$mode\[0\]" \
        "meas ac edge_$mode when zrel_$mode=0.70711 fall=1" \
        "let edge_mhz_$mode = edge_$mode/1e6" \
        "echo \"edge_mhz_$mode = \$&edge_mhz_$mode\""] \n]
}

# Control lines shared by the transistors' and the model's channel: the
# reset code's operating point, codes 0 and 63, the transimpedance at 5 MHz
# in the 10 MHz mode and at the nominal edges of the 20 and 40 MHz modes,
# each mode's edge, and HD3 at 600 mVpp differential, 1.9 MHz, in the
# 10 MHz mode. The transient's largest step is the grid's step over DIVIDE.
proc model::channel_control {divide} {
    set modes {}
    foreach mode [mode_names] {
        set title "* ---- $mode MHz mode "
        lappend modes "$title[string repeat - [expr {80 - [string length $title]}]]" [mode_lines $mode]
        if {$mode != 10} {
            lappend modes [transimpedance_lines zt_ohm_$mode [edge $mode]]
        }
        lappend modes [edge_lines $mode] ""
    }
    lappend modes [mode_lines 10]
    set zt [transimpedance_lines zt_ohm 5e6]
    return [string map [list @divide@ $divide @zt@ $zt @modes@ [join $modes \n]] {
op
let vh0 = v(vdd)
set vh = "$&vh0"
let vout_reset = v(outp) - v(outn)
let vcm_out = 0.5*(v(outp) + v(outn))
let vin_cm = 0.5*(v(inp) + v(inn))
let idd = -i(vdd) - 10e-6
echo "vout_reset = $&vout_reset"
echo "vcm_out = $&vcm_out"
echo "vin_cm = $&vin_cm"
echo "idd = $&idd"

* ---- DAC step ----------------------------------------------------------------
alter vd5 dc = 0
op
let vout_code0 = v(outp) - v(outn)
echo "vout_code0 = $&vout_code0"
alter vd5 dc = $vh
alter vd4 dc = $vh
alter vd3 dc = $vh
alter vd2 dc = $vh
alter vd1 dc = $vh
alter vd0 dc = $vh
op
let vout_code63 = v(outp) - v(outn)
echo "vout_code63 = $&vout_code63"
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0

* ---- transimpedance at 5 MHz -------------------------------------------------
@zt@

@modes@
* ---- HD3 at 600 mVpp ---------------------------------------------------------
ac lin 1 1.9e6 1.9e6
let h = mag(v(outp) - v(outn))
let amp = 0.15/h
let mamp = -amp
alter @vsigp[sin] = [ 0 $&amp 1.9e6 ]
alter @vsign[sin] = [ 0 $&mamp 1.9e6 ]
let tper = 1/1.9e6
let tstep = tper/256
let tstop = 5*tper
let tstart = 3*tper
let tmax = tstep/@divide@
tran $&tstep $&tstop $&tstart $&tmax
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let vs = vd[0,511]
let ts = time[0,511]
let w = 2*pi*1.9e6*(ts - ts[0])
let c1 = 2*mean(vs*cos(w))
let s1 = 2*mean(vs*sin(w))
let c3 = 2*mean(vs*cos(3*w))
let s3 = 2*mean(vs*sin(3*w))
let h1 = sqrt(c1*c1 + s1*s1)
let h3 = sqrt(c3*c3 + s3*s3)
let vout_vpp = 2*h1
let hd3_dbc = 20*log10(h3/h1)
echo "vout_vpp = $&vout_vpp"
echo "hd3_dbc = $&hd3_dbc"
}]
}

# The transistors' channel.
proc model::transistor_channel {header netlist} {
    return [join [list \
        "* model_channel: the closed channel on transistors" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $model::root benches tb_lib.spice]" \
        ".include [file join $model::root spice britia_ana.spice]" \
        [channel_body "Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana"] \
        ".control" \
        [channel_control 1] \
        ".endc" \
        ".end"] \n]
}

# The model in the same channel. No kit models: the model holds the corner.
# Its transient steps at a quarter of the grid, because the model's few
# nodes let the simulator step at the grid, and the grid's interpolation
# then adds a third harmonic near -95 dBc.
proc model::model_channel {osdi params} {
    set words {}
    dict for {name value} $params {
        lappend words "$name=$value"
    }
    return [join [list \
        "* model_closed: the Verilog-A model in the closed channel" \
        ".option method=gear reltol=1e-6" \
        ".include [file join $model::root benches tb_lib.spice]" \
        ".param vdd=$::env(SIGNOFF_VDD)" \
        ".model britia_model britia_ana [join $words]" \
        [channel_body "Nana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_model"] \
        ".control" \
        "pre_osdi $osdi" \
        [channel_control 4] \
        ".endc" \
        ".end"] \n]
}

# The OTA open loop as the ol_gain row has it, in each mode: DAC at reset
# code, each output loaded by britia_fb in the mode to an AC ground at the
# summing node's DC level and by 0.5 pF. The responses are written
# inverted, so that each is the model's v(outp, outn) / v(inn, inp), beside
# the input admittance of one side.
proc model::transistor_open {header netlist} {
    set runs {}
    foreach mode [mode_names] {
        lappend runs [mode_lines $mode] \
            "ac dec 20 1e4 1e10" \
            "let h = (v(outn) - v(outp))/(v(inp) - v(inn))" \
            "let y = i(vainp)/v(inp)" \
            "wrdata open_$mode.txt h y"
    }
    return [join [list \
        "* model_open: the OTA's open-loop response at the channel's point" \
        ".include $header" \
        ".include $netlist" \
        "Vdd vdd 0 {vdd}" \
        "Iref vdd iref 10u" \
        "Vd5 d5 0 {vdd}" \
        "Vd4 d4 0 0" \
        "Vd3 d3 0 0" \
        "Vd2 d2 0 0" \
        "Vd1 d1 0 0" \
        "Vd0 d0 0 0" \
        "Vclkc clkc 0 0" \
        "Vbw1 bw1 0 0" \
        "Vbw0 bw0 0 0" \
        "Xota  vdd 0 inp inn outp outn cmc ib1 ib2 ibff      britia_ota" \
        "Xcmfb vdd 0 outp outn vcm cmc ibc                  britia_cmfb" \
        "Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm          britia_bias" \
        "Xdac  vdd 0 d5 d4 d3 d2 d1 d0 inp inn ibd          britia_dac" \
        "Xcomp vdd 0 outp outn clkc q qb                    britia_comp" \
        "Xfb   vdd 0 gp gn outp outn bw1 bw0                britia_fb" \
        "Cgp gp 0 1" \
        "Cgn gn 0 1" \
        "Lgp gp inp 1G" \
        "Lgn gn inn 1G" \
        "Vsp sp 0 dc 0 ac 0.5" \
        "Vsn sn 0 dc 0 ac -0.5" \
        "Cinp sp ainp 1" \
        "Vainp ainp inp 0" \
        "Cinn sn inn 1" \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p" \
        ".control" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "op" \
        "let vh0 = v(vdd)" \
        "set vh = \"\$&vh0\"" \
        "let vin_cm = 0.5*(v(inp) + v(inn))" \
        "let vout_cm = 0.5*(v(outp) + v(outn))" \
        "echo \"vin_cm = \$&vin_cm\"" \
        "echo \"vout_cm = \$&vout_cm\"" \
        {*}$runs \
        ".endc" \
        ".end"] \n]
}

# britia_fb alone in each mode, its summing-node side at VIN and its output
# side at VOUT, the channel's levels. The admittance between the two sides
# is read at 10 kHz and at the mode's nominal edge, with the capacitance
# that the network adds to the summing node.
proc model::transistor_feedback {header netlist vin vout} {
    set runs {}
    foreach mode [mode_names] {
        set edge [edge $mode]
        lappend runs [mode_lines $mode] \
            "ac lin 1 1e4 1e4" \
            "let g_low_$mode = real(i(vout))" \
            "echo \"g_low_$mode = \$&g_low_$mode\"" \
            "ac lin 1 $edge $edge" \
            "let yf_re_$mode = real(i(vout))" \
            "let yf_im_$mode = imag(i(vout))" \
            "let cs_$mode = imag(-i(vin) - i(vout))/(2*pi*$edge)" \
            "echo \"yf_re_$mode = \$&yf_re_$mode\"" \
            "echo \"yf_im_$mode = \$&yf_im_$mode\"" \
            "echo \"cs_$mode = \$&cs_$mode\""
    }
    return [join [list \
        "* model_feedback: britia_fb as drawn, in each mode" \
        ".include $header" \
        ".include $netlist" \
        "Vdd vdd 0 {vdd}" \
        "Vbw1 bw1 0 0" \
        "Vbw0 bw0 0 0" \
        "Vin sp 0 dc $vin ac 1" \
        "Vinn sn 0 dc $vin" \
        "Vout op 0 dc $vout" \
        "Voutn on 0 dc $vout" \
        "Xfb vdd 0 sp sn op on bw1 bw0 britia_fb" \
        ".control" \
        "op" \
        "let vh0 = v(vdd)" \
        "set vh = \"\$&vh0\"" \
        {*}$runs \
        ".endc" \
        ".end"] \n]
}

# ---- runs -------------------------------------------------------------------

proc model::run {folder name text names} {
    set deck [file join $folder $name.sp]
    ota::save $deck $text
    return [fit::figures [ota::simulate $deck] $names]
}

# HD3 holds only at 600 mVpp, within 3 % as the hd3 bench takes it.
proc model::level {figures whose} {
    set vpp [dict get $figures vout_vpp]
    if {abs($vpp - 0.6) > 0.018} {
        error "$whose fundamental is $vpp Vpp, not 600 mVpp"
    }
}

proc model::compile {folder} {
    set source [file join $model::root model britia_ana.va]
    set osdi [file join $folder britia_ana.osdi]
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        error "openvaf failed on britia_ana.va: $message"
    }
    if {![file exists $osdi]} { error "openvaf wrote no britia_ana.osdi" }
    return $osdi
}

proc model::main {} {
    lassign [ota::setting] header netlist folder
    if {![info exists ::env(SIGNOFF_VDD)]} { error "SIGNOFF_VDD is not set: run this bench through signoff" }
    set modes [mode_names]
    set channel_names {vout_reset vcm_out vin_cm idd vout_code0 vout_code63 zt_ohm vout_vpp hd3_dbc}
    foreach mode $modes {
        lappend channel_names edge_mhz_$mode
        if {$mode != 10} { lappend channel_names zt_ohm_$mode }
    }

    # block runs on the transistors: the loaded open loop and the
    # feedback network, each in every mode
    set open [run $folder open [transistor_open $header $netlist] {vin_cm vout_cm}]
    set feedback_names {}
    foreach mode $modes { lappend feedback_names g_low_$mode yf_re_$mode yf_im_$mode cs_$mode }
    set feedback [run $folder feedback \
                      [transistor_feedback $header $netlist [dict get $open vin_cm] [dict get $open vout_cm]] \
                      $feedback_names]
    set networks [dict create]
    set fits [dict create]
    foreach mode $modes {
        set network [fit::feedback [dict get $feedback g_low_$mode] [dict get $feedback yf_re_$mode] \
                         [dict get $feedback yf_im_$mode] [edge $mode]]
        set response [fit::response [file join $folder open_$mode.txt] h]
        set freqs [dict get $response freqs]
        set responses [dict get $response responses]
        set admittances [dict get [fit::response [file join $folder open_$mode.txt] y] responses]
        set ota [fit::ota $freqs $responses [fit::weights $freqs [bands $mode]]]
        set input [fit::input $freqs $responses $admittances 1e6 [expr {2e6 * $mode}] \
                       [dict get $network rf] [dict get $network cf]]
        dict set input cin [expr {[dict get $input cin] + [dict get $feedback cs_$mode]}]
        foreach name {cin cc} {
            if {[dict get $input $name] < 0} { error "$name came out negative in the $mode MHz mode" }
        }
        dict set fits $mode [dict merge $ota $input]
        dict set networks $mode $network
    }
    set rf [dict get $networks 10 rf]

    set closed [run $folder closed [transistor_channel $header $netlist] $channel_names]
    level $closed "the transistors'"
    # DAC step and offset as the model's own loop passes them
    set share [fit::loop_share [dict get $fits 10 a0] $rf [dict get $model::fixed rsrc]]
    set iu [fit::unit_current [dict get $closed vout_code0] [dict get $closed vout_code63] $rf $share]
    set vos [fit::offset [dict get $closed vout_reset] $iu $rf $share]

    # parameters, the cubic from its starting value
    set params [dict create]
    foreach mode $modes {
        foreach name {a0 fp1 fp2 fz cin cc} {
            dict set params ${name}_$mode [dict get $fits $mode $name]
        }
        foreach name {cf rsw} {
            dict set params ${name}_$mode [dict get $networks $mode $name]
        }
    }
    dict set params a3 $model::a3_start
    dict set params vos $vos
    dict set params vcm [dict get $closed vcm_out]
    dict set params rf $rf
    dict set params iu $iu
    dict set params idd [dict get $closed idd]
    dict for {name value} $model::fixed {
        dict set params $name $value
    }

    # the cubic, corrected by one model run
    set osdi [compile $folder]
    set first [run $folder model_start [model_channel $osdi $params] $channel_names]
    level $first "the model's"
    dict set params a3 [fit::cubic $model::a3_start [dict get $first hd3_dbc] [dict get $closed hd3_dbc]]

    # the fitted model against the transistors
    set final [run $folder model_final [model_channel $osdi $params] $channel_names]
    level $final "the fitted model's"
    set hd3_error [expr {abs([dict get $final hd3_dbc] - [dict get $closed hd3_dbc])}]
    if {$hd3_error > $model::hd3_tolerance} {
        error [format "the model's HD3 is %.2f dB off the transistors' after the correction" $hd3_error]
    }
    set zt_error [fit::error_db [dict get $final zt_ohm] [dict get $closed zt_ohm]]
    set edge_errors [dict create]
    foreach mode $modes {
        if {$mode == 10} continue
        dict set edge_errors zt_err_db_$mode \
            [fit::error_db [dict get $final zt_ohm_$mode] [dict get $closed zt_ohm_$mode]]
    }

    # figures
    foreach name $model::printed {
        puts [format "%s = %.6g" $name [dict get $params $name]]
    }
    puts "vdd = $::env(SIGNOFF_VDD)"
    foreach mode $modes {
        puts [format "fit_rms_db_%s = %.4f" $mode [dict get $fits $mode rms_db]]
    }
    puts [format "zt_ohm = %.6g" [dict get $closed zt_ohm]]
    puts [format "model_zt_ohm = %.6g" [dict get $final zt_ohm]]
    puts [format "zt_err_db = %.4f" $zt_error]
    foreach mode $modes {
        if {$mode == 10} continue
        puts [format "zt_ohm_%s = %.6g" $mode [dict get $closed zt_ohm_$mode]]
        puts [format "model_zt_ohm_%s = %.6g" $mode [dict get $final zt_ohm_$mode]]
        puts [format "zt_err_db_%s = %.4f" $mode [dict get $edge_errors zt_err_db_$mode]]
    }
    puts [format "zt_modes_err_db = %.4f" [lindex [fit::largest $edge_errors] 1]]
    foreach mode $modes {
        puts [format "edge_mhz_%s = %.4f" $mode [dict get $closed edge_mhz_$mode]]
        puts [format "model_edge_mhz_%s = %.4f" $mode [dict get $final edge_mhz_$mode]]
    }
    puts [format "hd3_dbc = %.3f" [dict get $closed hd3_dbc]]
    puts [format "model_hd3_dbc = %.3f" [dict get $final hd3_dbc]]
    puts [format "vout_reset_mv = %.4f" [expr {1000*[dict get $closed vout_reset]}]]
    puts [format "model_vout_reset_mv = %.4f" [expr {1000*[dict get $final vout_reset]}]]
    puts [format "vin_cm = %.5f" [dict get $closed vin_cm]]
    puts [format "model_vin_cm = %.5f" [dict get $final vin_cm]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
