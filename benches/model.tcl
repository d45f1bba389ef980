# ----------------------------------------------------------------------------
# model.tcl: the Verilog-A model fitted and held to the transistors
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here ota_netlist.tcl]
source [file join $here model_fit.tcl]

namespace eval model {
    variable root $ota::root

    # Fit bands (fmin fmax weight): 4 from 1 to 20 MHz, where the closed
    # loop's transimpedance is read, 2 over the loop's crossover.
    variable bands {
        1e4  1e9  1
        1e6  2e7  4
        5e7  4e8  2
    }

    # starting cubic coefficient, corrected by one model run
    variable a3_start 0.1

    # the model's HD3 after the correction must lie this close (dB)
    variable hd3_tolerance 1.0

    # set, not fitted: output resistance per side, and the source
    # resistance per side that vos is read with
    variable fixed {ro 10 rsrc 1e3}
}

# ---- decks ------------------------------------------------------------------

# Reset code, source and load as in every channel bench. The source carries
# a 1.9 MHz sine whose amplitude the deck sets.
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
        "Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0.01 1.9e6)" \
        "Vsign sign mixcm dc 0 ac -0.5 sin(0 -0.01 1.9e6)" \
        "Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}" \
        $instance \
        "CLp outp 0 0.5p" \
        "CLn outn 0 0.5p"] \n]
}

# Control lines shared by the transistors' and the model's channel: the
# reset code's operating point, codes 0 and 63, the transimpedance at 5 MHz
# and HD3 at 600 mVpp differential, 1.9 MHz. The transient's largest step
# is the grid's step over DIVIDE.
proc model::channel_control {divide} {
    return [string map [list @divide@ $divide] {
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
ac lin 1 5e6 5e6
let zt_ohm = mag((v(outp) - v(outn))/(0.5*(i(v.xmix.vip) - i(v.xmix.vin))))
echo "zt_ohm = $&zt_ohm"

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
        [channel_body "Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb britia_ana"] \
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
        [channel_body "Nana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb britia_model"] \
        ".control" \
        "pre_osdi $osdi" \
        [channel_control 4] \
        ".endc" \
        ".end"] \n]
}

# The OTA open loop as the ol_gain row has it: DAC at reset code, each output
# loaded by Rf || Cf to an AC ground at the summing node's DC level and by
# 0.5 pF. The response is written inverted, so that it is the model's
# v(outp, outn) / v(inn, inp).
#
# The input capacitance is read at 1 GHz, above the OTA's unity gain. Below
# it the input admittance carries the Miller image of the couplings to the
# outputs (near 10 pF at 3 MHz), which in the closed loop belong to Cf.
proc model::transistor_open {header netlist} {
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
        "Xota  vdd 0 inp inn outp outn cmc ib1 ib2 ibff      britia_ota" \
        "Xcmfb vdd 0 outp outn vcm cmc ibc                  britia_cmfb" \
        "Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm          britia_bias" \
        "Xdac  vdd 0 d5 d4 d3 d2 d1 d0 inp inn ibd          britia_dac" \
        "Xcomp vdd 0 outp outn clkc q qb                    britia_comp" \
        "XRfp gp outp 0 rppd w=2u l=15.2u b=0" \
        "XRfn gn outn 0 rppd w=2u l=15.2u b=0" \
        "XCfp outp gp cap_cmim w=73u l=73u" \
        "XCfn outn gn cap_cmim w=73u l=73u" \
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
        "ac dec 20 1e4 1e10" \
        "let h = (v(outn) - v(outp))/(v(inp) - v(inn))" \
        "wrdata open.txt h" \
        "let cin_side = imag(i(vainp)/v(inp))/(2*pi*frequency)" \
        "meas ac cin find cin_side at=1e9" \
        ".endc" \
        ".end"] \n]
}

# Rf and Cf as drawn in britia_ana, one side each.
proc model::transistor_passives {header} {
    return [join [list \
        "* model_passives: Rf and Cf as drawn" \
        ".include $header" \
        "V1 a 0 1" \
        "XR1 a 0 0 rppd w=2u l=15.2u b=0" \
        "V2 c 0 0 ac 1" \
        "XC1 c 0 cap_cmim w=73u l=73u" \
        ".control" \
        "op" \
        "let rf = 1/abs(i(v1))" \
        "echo \"rf = \$&rf\"" \
        "ac lin 1 1e6 1e6" \
        "let cf = abs(i(v2))/(2*pi*1e6)" \
        "echo \"cf = \$&cf\"" \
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
    set channel_names {vout_reset vcm_out vin_cm idd vout_code0 vout_code63 zt_ohm vout_vpp hd3_dbc}

    # block runs on the transistors
    set passives [run $folder passives [transistor_passives $header] {rf cf}]
    set rf [dict get $passives rf]
    set cf [dict get $passives cf]

    set open [run $folder open [transistor_open $header $netlist] {cin}]
    set response [fit::response [file join $folder open.txt] h]
    set freqs [dict get $response freqs]
    set ota [fit::ota $freqs [dict get $response responses] [fit::weights $freqs $model::bands]]

    set closed [run $folder closed [transistor_channel $header $netlist] $channel_names]
    level $closed "the transistors'"
    # DAC step and offset as the model's own loop passes them
    set share [fit::loop_share [dict get $ota a0] $rf [dict get $model::fixed rsrc]]
    set iu [fit::unit_current [dict get $closed vout_code0] [dict get $closed vout_code63] $rf $share]
    set vos [fit::offset [dict get $closed vout_reset] $iu $rf $share]

    # parameters, the cubic from its starting value
    set params [dict create]
    foreach name {a0 fp1 fp2 fz} {
        dict set params $name [dict get $ota $name]
    }
    dict set params a3 $model::a3_start
    dict set params vos $vos
    dict set params vcm [dict get $closed vcm_out]
    dict set params cin [dict get $open cin]
    dict set params rf $rf
    dict set params cf $cf
    dict set params iu $iu
    dict set params idd [dict get $closed idd]
    dict for {name value} $model::fixed {
        dict set params $name $value
    }
    if {[dict get $params cin] < 0} { error "the input capacitance came out negative" }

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

    # figures
    foreach name {a0 fp1 fp2 fz a3 vos vcm cin rf cf iu idd ro rsrc} {
        puts [format "%s = %.6g" $name [dict get $params $name]]
    }
    puts "vdd = $::env(SIGNOFF_VDD)"
    puts [format "fit_rms_db = %.4f" [dict get $ota rms_db]]
    puts [format "zt_ohm = %.6g" [dict get $closed zt_ohm]]
    puts [format "model_zt_ohm = %.6g" [dict get $final zt_ohm]]
    puts [format "zt_err_db = %.4f" $zt_error]
    puts [format "hd3_dbc = %.3f" [dict get $closed hd3_dbc]]
    puts [format "model_hd3_dbc = %.3f" [dict get $final hd3_dbc]]
    puts [format "vout_reset_mv = %.4f" [expr {1000*[dict get $closed vout_reset]}]]
    puts [format "model_vout_reset_mv = %.4f" [expr {1000*[dict get $final vout_reset]}]]
    puts [format "vin_cm = %.5f" [dict get $closed vin_cm]]
    puts [format "model_vin_cm = %.5f" [dict get $final vin_cm]]
}

if {[catch model::main message]} {
    puts stderr "model: $message"
    exit 1
}
