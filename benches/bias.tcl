# ----------------------------------------------------------------------------
# bias.tcl: bias mirror currents and headroom in the channel
# ----------------------------------------------------------------------------
# britia_ana at DC with its source, the DAC at reset code and the comparator
# idle, so every bias output drives its own consumer at the channel's
# operating point. Each mirror device of britia_bias is found by its nets,
# so the bench reads the schematic and an extraction alike, and a device
# split into pieces is read as the sum (currents) or the worst (margins) of
# them. Currents are the output cascodes' drain currents against the bench's
# exact 10 uA reference; headroom is Vds - Vdsat (PSP's vdss). The cascodes
# inside the two diodes (MN1C, MP1C) are printed on their own, because their
# state moves the ratio but not the diode.

source [file join [file dirname [file normalize [info script]]] ota_netlist.tcl]

namespace eval bias {
    # role  model         drain  gate   source
    variable roles {
        MN1   sg13_lv_nmos  xn1    nb     vss
        MN1C  sg13_lv_nmos  nb     iref   xn1
        MN2   sg13_lv_nmos  xn2    nb     vss
        MN2C  sg13_lv_nmos  pa     iref   xn2
        MP1   sg13_lv_pmos  xp1    pb     vdd
        MP1C  sg13_lv_pmos  pb     pa     xp1
        MO1   sg13_lv_pmos  xo1    pb     vdd
        MO1C  sg13_lv_pmos  ib1    pa     xo1
        MO2   sg13_lv_pmos  xo2    pb     vdd
        MO2C  sg13_lv_pmos  ib2    pa     xo2
        MO3   sg13_lv_pmos  xo3    pb     vdd
        MO3C  sg13_lv_pmos  ibff   pa     xo3
        MO4   sg13_lv_pmos  xo4    pb     vdd
        MO4C  sg13_lv_pmos  ibc    pa     xo4
        MO5   sg13_lv_pmos  xo5    pb     vdd
        MO5C  sg13_lv_pmos  ibd    pa     xo5
    }
    # output cascode of each pin, and the pin's current in 10 uA units
    variable outputs {
        ib1   MO1C  2.4
        ib2   MO2C  2
        ibff  MO3C  1
        ibc   MO4C  1
        ibd   MO5C  1
    }
    # roles that must stay saturated for the ratio to hold
    variable mirror {MN1 MN2 MN2C MP1 MO1 MO2 MO3 MO4 MO5 MO1C MO2C MO3C MO4C MO5C}
    variable iref 10e-6
}

# Worst ratio error in percent of CURRENTS (pin -> amperes) against UNITS
# (pin -> multiple of REF), as {pin percent}.
proc bias::ratio_error {currents units ref} {
    if {![dict size $currents]} { error "no currents" }
    set worst ""
    dict for {pin current} $currents {
        if {![ota::number $current]} { error "$pin is not a number: $current" }
        if {![dict exists $units $pin]} { error "no ratio for $pin" }
        set error [expr {100.0 * abs($current / ([dict get $units $pin] * $ref) - 1.0)}]
        if {$worst eq "" || $error > [lindex $worst 1]} {
            set worst [list $pin $error]
        }
    }
    return $worst
}

proc bias::main {} {
    variable roles
    variable outputs
    variable mirror
    variable iref
    lassign [ota::setting] header netlist folder

    set elements [dict get [ota::subckt [ota::load $netlist] britia_bias] elements]
    set located [ota::locate $elements $roles]
    set models [dict create]
    foreach {role model drain gate source} $roles {
        dict set models $role $model
    }

    # probes: one index a piece
    set probes {}
    set owner [dict create]
    set k 0
    dict for {role names} $located {
        foreach name $names {
            incr k
            set device "@n.xana.xbias.[string tolower $name].n[dict get $models $role]"
            dict set owner $k $role
            lappend probes "let hr$k = 1000*(abs($device\[vds\]) - abs($device\[vdss\]))" "print hr$k" \
                "let id$k = abs($device\[ids\])" "print id$k"
        }
    }

    # deck
    ota::save [file join $folder bias.sp] [join [list \
        "* bias: britia_bias's currents and headroom in the channel" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $ota::root benches tb_lib.spice]" \
        ".include [file join $ota::root spice britia_ana.spice]" \
        [ota::channel] \
        ".control" \
        "op" \
        "let iref_v = v(iref)" \
        "let outcm_v = 0.5*(v(outp) + v(outn))" \
        "let vcm_ratio = v(xana.vcm)/v(vdd)" \
        "let vin_cm = 0.5*(v(inp) + v(inn))" \
        "let dvn_mv = 1000*(v(xana.xbias.xn2) - v(xana.xbias.xn1))" \
        "let dvp_mv = 1000*(v(xana.xbias.xp1) - v(xana.xbias.xo3))" \
        "print iref_v outcm_v vcm_ratio vin_cm dvn_mv dvp_mv" \
        {*}$probes \
        ".endc" \
        ".end"] \n]
    set figures [ota::figures [ota::simulate [file join $folder bias.sp]]]
    foreach name {iref_v outcm_v vcm_ratio vin_cm dvn_mv dvp_mv} {
        if {![dict exists $figures $name]} { error "the deck printed no $name" }
    }

    # pieces summed (currents) or the worst taken (margins)
    set current [dict create]
    set margin [dict create]
    dict for {k role} $owner {
        foreach name [list hr$k id$k] {
            if {![dict exists $figures $name]} { error "the deck printed no $name" }
        }
        dict set current $role [expr {([dict exists $current $role] ? [dict get $current $role] : 0.0) + [dict get $figures id$k]}]
        set value [dict get $figures hr$k]
        if {![dict exists $margin $role] || $value < [dict get $margin $role]} {
            dict set margin $role $value
        }
    }

    # pin levels for the datasheet
    foreach name {iref_v outcm_v} {
        puts "$name = [dict get $figures $name]"
    }

    # output currents and the worst ratio error
    set pins [dict create]
    set units [dict create]
    foreach {pin role count} $outputs {
        dict set pins $pin [dict get $current $role]
        dict set units $pin $count
        puts [format "%s_ua = %.4f" $pin [expr {1e6 * [dict get $current $role]}]]
    }
    lassign [ratio_error $pins $units $iref] pin value
    puts [format "ib_err_pct = %.4f" $value]
    puts "bias: largest ratio error at $pin"

    # headroom
    set held [dict filter $margin script {role value} { expr {$role in $mirror} }]
    lassign [ota::worst $held] role value
    puts [format "bias_margin_mv = %.3f" $value]
    puts "bias: smallest mirror margin at $role"
    set cascodes [dict create]
    foreach {pin role count} $outputs {
        dict set cascodes $role [dict get $margin $role]
    }
    lassign [ota::worst $cascodes] role value
    puts [format "out_margin_mv = %.3f" $value]
    foreach role {MN1C MP1C} {
        puts [format "%s_margin_mv = %.3f" [string tolower $role] [dict get $margin $role]]
    }

    # diode cascodes' Vds steps, vcm and the summing nodes
    foreach name {dvn_mv dvp_mv vcm_ratio vin_cm} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bias::main message]} {
        puts stderr "bias: $message"
        exit 1
    }
}
