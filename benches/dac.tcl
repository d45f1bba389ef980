# ----------------------------------------------------------------------------
# dac.tcl: offset DAC unit current, ratio and headroom in the channel
# ----------------------------------------------------------------------------
# britia_ana at DC with its source and the comparator idle, the code forced
# to 0, 32 and 63. Each of the DAC's devices is found by its nets in the
# netlist that signoff hands the bench, so the schematic and the extracted
# layout read alike; a device may be several pieces. Unit and on-switch
# margins are Vds - Vdsat (PSP's vdss), the worst piece of every bit; the
# off switch of a pair carries no current and is not judged. The ratio is
# the switches' mean current a unit against the replica XMSD's over 13, both
# read at the same code. Figures (the worst of the three codes where no code
# is named): iu_ua, ibd_ua, vin_cm and vhi at code 32, dac_ratio_pct,
# unit_margin_mv, switch_margin_mv, dac_margin_mv, replica_margin_mv, yd_mv.

source [file join [file dirname [file normalize [info script]]] ota_netlist.tcl]

namespace eval dac {
    variable codes {0 32 63}
    variable bits {5 4 3 2 1 0}
}

# ---- roles: name, model, drain, gate, source ---------------------------------
proc dac::roles {} {
    variable bits
    set roles {}
    foreach k $bits {
        lappend roles \
            U$k   sg13_lv_nmos  s$k    vgf   vss \
            SP$k  sg13_lv_nmos  ioutp  gp$k  s$k \
            SN$k  sg13_lv_nmos  ioutn  gn$k  s$k
    }
    lappend roles SD sg13_lv_nmos ibd vhi yd
    return $roles
}

# Levels of d5 .. d0 for a code, 1 for a set bit.
proc dac::code_bits {code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "a code is 0 to 63, not \"$code\""
    }
    return [lmap k $bits {expr {($code >> $k) & 1}}]
}

# The switch that carries bit K's units at a code: SN when the bit is set.
proc dac::on_switch {code k} {
    variable bits
    set bit [lindex [dac::code_bits $code] [lsearch -exact $bits $k]]
    return [expr {$bit ? "SN$k" : "SP$k"}]
}

# Probe lines for one code: each piece's margin (hr), current (id) and the
# nodes, printed under names that carry the code.
proc dac::probes {code located} {
    set lines {}
    set i 0
    dict for {role names} $located {
        foreach name $names {
            incr i
            set device "@n.xana.xdac.[string tolower $name].nsg13_lv_nmos"
            lappend lines \
                "let hr${code}_$i = 1000*(abs($device\[vds\]) - abs($device\[vdss\]))" \
                "print hr${code}_$i" \
                "let id${code}_$i = abs($device\[ids\])" \
                "print id${code}_$i"
        }
    }
    lappend lines \
        "let vin_cm_$code = 0.5*(v(inp)+v(inn))" "print vin_cm_$code" \
        "let vhi_$code = v(xana.xdac.vhi)" "print vhi_$code" \
        "let dy_$code = v(xana.xdac.yd) - v(xana.xdac.s5)" "print dy_$code"
    return $lines
}

# One figure of a dict printed by the deck, a finite number or an error.
proc dac::value {figures name} {
    if {![dict exists $figures $name]} { error "the deck printed no $name" }
    set value [dict get $figures $name]
    if {![ota::number $value]} { error "$name is not a number: $value" }
    return $value
}

# The bench's figures from what the deck printed for every code, LOCATED
# giving the pieces of each role in the order of dac::probes.
proc dac::summary {figures located} {
    variable codes
    variable bits
    set unit ""
    set switch ""
    set replica ""
    set ratio ""
    set drain ""
    set out [dict create]
    foreach code $codes {
        set margins [dict create]
        set current [dict create]
        set i 0
        dict for {role names} $located {
            foreach name $names {
                incr i
                set hr [dac::value $figures hr${code}_$i]
                set id [dac::value $figures id${code}_$i]
                if {![dict exists $margins $role] || $hr < [dict get $margins $role]} {
                    dict set margins $role $hr
                }
                dict set current $role [expr {([dict exists $current $role] ? [dict get $current $role] : 0.0) + $id}]
            }
        }

        # switches carry every unit's current, the replica 13 of them
        set steered 0.0
        foreach k $bits {
            foreach side {SP SN} {
                if {![dict exists $current $side$k]} { error "no $side$k among the roles" }
                set steered [expr {$steered + [dict get $current $side$k]}]
            }
        }
        if {![dict exists $current SD]} { error "no SD among the roles" }
        set iu [expr {$steered / 63.0}]
        set idiode [expr {[dict get $current SD] / 13.0}]
        if {$idiode <= 0} { error "the replica carries no current at code $code" }
        set err [expr {100.0 * ($iu / $idiode - 1.0)}]
        if {$ratio eq "" || abs($err) > abs($ratio)} { set ratio $err }

        foreach k $bits {
            set u [dict get $margins U$k]
            set s [dict get $margins [dac::on_switch $code $k]]
            if {$unit eq "" || $u < $unit} { set unit $u }
            if {$switch eq "" || $s < $switch} { set switch $s }
        }
        set r [dict get $margins SD]
        if {$replica eq "" || $r < $replica} { set replica $r }
        set dy [expr {1000.0 * [dac::value $figures dy_$code]}]
        if {$drain eq "" || abs($dy) > abs($drain)} { set drain $dy }

        if {$code == 32} {
            dict set out iu_ua [expr {1e6 * $iu}]
            dict set out ibd_ua [expr {13e6 * $idiode}]
            dict set out vin_cm [dac::value $figures vin_cm_$code]
            dict set out vhi [dac::value $figures vhi_$code]
        }
    }
    if {![dict exists $out iu_ua]} { error "code 32 was not run" }
    dict set out dac_ratio_pct $ratio
    dict set out unit_margin_mv $unit
    dict set out switch_margin_mv $switch
    dict set out dac_margin_mv [expr {min($unit, $switch)}]
    dict set out replica_margin_mv $replica
    dict set out yd_mv $drain
    return $out
}

proc dac::main {} {
    variable codes
    lassign [ota::setting] header netlist folder
    set located [ota::locate [dict get [ota::subckt [ota::load $netlist] britia_dac] elements] [dac::roles]]

    # each code from ideal levels on d5 .. d0, vdd read at the first point
    set control [list "op" "let vh0 = v(vdd)" {set vh = "$&vh0"}]
    foreach code $codes {
        lappend control "* code $code"
        foreach level [dac::code_bits $code] pin {5 4 3 2 1 0} {
            lappend control [expr {$level ? "alter vd$pin dc = \$vh" : "alter vd$pin dc = 0"}]
        }
        lappend control "op" {*}[dac::probes $code $located]
    }
    ota::save [file join $folder dac.sp] [join [list \
        "* dac: britia_dac's unit current, ratio and headroom in the channel" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $ota::root benches tb_lib.spice]" \
        ".include [file join $ota::root spice britia_ana.spice]" \
        [ota::channel] \
        ".control" {*}$control ".endc" ".end"] \n]

    set summary [dac::summary [ota::figures [ota::simulate [file join $folder dac.sp]]] $located]
    foreach name {iu_ua ibd_ua vin_cm vhi dac_ratio_pct unit_margin_mv switch_margin_mv
                  dac_margin_mv replica_margin_mv yd_mv} {
        puts [format "%s = %.6g" $name [dict get $summary $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch dac::main message]} {
        puts stderr "dac: $message"
        exit 1
    }
}
