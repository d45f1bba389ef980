# ----------------------------------------------------------------------------
# headroom.tcl: Vds - Vdsat of the OTA's and CMFB's signal devices
# ----------------------------------------------------------------------------
# The closed channel at its operating point. Each signal-path device of the
# OTA and of the global CMFB is found by its nets and named by its role; its
# margin Vds - Vdsat (PSP's vdss) is read at the operating point, the worst
# of its pieces where the netlist splits it. The OTA's output devices are
# read again over two periods of a 600 mVpp differential tone at 1.9 MHz
# (design review DR-5: each output at its 150 mV peak). Figures: hr_ROLE_mv,
# ota_headroom_mv and cmfb_headroom_mv (the smallest of each cell),
# out_margin_mv (the output devices' smallest over the tone), vout_vpp,
# vin_cm; for the cells' headers, the branch currents i_ROLE_ua of the tail,
# stage 2 and FF2 (P side, pieces summed) and the stack's node voltages.
# out_margin_mv is printed only if the tone is 600 mVpp within 3 %.

source [file join [file dirname [file normalize [info script]]] ota_netlist.tcl]

namespace eval headroom {
    # role   model         drain  gate   source
    variable roles {
        MT     sg13_lv_nmos  tail   ib1    vss
        M1P    sg13_lv_nmos  c1p    inp    tail
        M1N    sg13_lv_nmos  c1n    inn    tail
        MC1P   sg13_lv_nmos  s1p    vcasc  c1p
        MC1N   sg13_lv_nmos  s1n    vcasc  c1n
        ML1P   sg13_lv_pmos  s1p    s1cm   vdd
        ML1N   sg13_lv_pmos  s1n    s1cm   vdd
        M2P    sg13_lv_pmos  outp   g2p    vdd
        M2N    sg13_lv_pmos  outn   g2n    vdd
        MSP    sg13_lv_nmos  g2p    ib1    xsp
        MSN    sg13_lv_nmos  g2n    ib1    xsn
        MCP    sg13_lv_pmos  outp   cmc    vdd
        MCN    sg13_lv_pmos  outn   cmc    vdd
        MF1P   sg13_lv_nmos  outp   gf1p   vss
        MF1N   sg13_lv_nmos  outn   gf1n   vss
        MF2NP  sg13_lv_nmos  f2p    gnp    vss
        MF2NN  sg13_lv_nmos  f2n    gnn    vss
        MF2PP  sg13_lv_pmos  f2p    gpp    vdd
        MF2PN  sg13_lv_pmos  f2n    gpn    vdd
    }
    # the CMFB's sense pair, half-tails and mirror load
    variable cmfb {
        CMFB_MT1  sg13_lv_nmos  ct1    ibc    vss
        CMFB_MT2  sg13_lv_nmos  ct2    ibc    vss
        CMFB_MA   sg13_lv_nmos  da     avg    ct1
        CMFB_MB2  sg13_lv_nmos  cmc    vcm    ct2
        CMFB_MPA  sg13_lv_pmos  da     da     vdd
        CMFB_MPB  sg13_lv_pmos  cmc    da     vdd
    }
    variable outputs {M2P M2N MCP MCN MF1P MF1N}
    variable currents {MT M2P MCP MF1P MF2NP}
    variable nodes {tail c1p s1p g2p s1cm vcasc}
    # the CMFB's nodes, cmc on the level above since it is a port
    variable cmfb_nodes {
        avg  xana.xcmfb.avg
        da   xana.xcmfb.da
        ct1  xana.xcmfb.ct1
        ct2  xana.xcmfb.ct2
        cmc  xana.cmc
    }
}

# The smallest margin of one cell's roles, as {role value}: CELL is cmfb for
# the CMFB_ roles and ota for the others.
proc headroom::cell_worst {margins cell} {
    set cmfb [expr {$cell eq "cmfb"}]
    if {!$cmfb && $cell ne "ota"} { error "no cell $cell: ota or cmfb" }
    set own [dict filter $margins script {role value} {
        expr {[string match CMFB_* $role] == $cmfb}
    }]
    if {![dict size $own]} { error "no margin of the $cell" }
    return [ota::worst $own]
}

proc headroom::main {} {
    variable roles
    variable cmfb
    variable outputs
    variable currents
    variable nodes
    variable cmfb_nodes
    lassign [ota::setting] header netlist folder

    # pieces of every role, with the instance each cell sits in
    set text [ota::load $netlist]
    set located [ota::locate [dict get [ota::subckt $text britia_ota] elements] $roles]
    set located_cmfb [ota::locate [dict get [ota::subckt $text britia_cmfb] elements] $cmfb]
    set models [dict create]
    set path [dict create]
    foreach {role model drain gate source} $roles {
        dict set models $role $model
        dict set path $role xana.xota
    }
    foreach {role model drain gate source} $cmfb {
        dict set models $role $model
        dict set path $role xana.xcmfb
    }
    set located [dict merge $located $located_cmfb]

    # probes: one index a piece
    set probes {}
    set saves {}
    set swings {}
    set owner [dict create]
    set k 0
    dict for {role names} $located {
        foreach name $names {
            incr k
            set device "@n.[dict get $path $role].[string tolower $name].n[dict get $models $role]"
            dict set owner $k $role
            lappend probes "let hr$k = 1000*(abs($device\[vds\]) - abs($device\[vdss\]))" "print hr$k"
            if {$role in $currents} {
                lappend probes "let id$k = 1e6*abs($device\[ids\])" "print id$k"
            }
            if {$role in $outputs} {
                lappend saves "$device\[vds\]" "$device\[vdss\]"
                lappend swings "let sw$k = 1000*vecmin(abs($device\[vds\]) - abs($device\[vdss\]))" "print sw$k"
            }
        }
    }

    # deck
    ota::save [file join $folder headroom.sp] [join [list \
        "* headroom: Vds - Vdsat of the OTA's devices in the channel" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $ota::root benches tb_lib.spice]" \
        ".include [file join $ota::root spice britia_ana.spice]" \
        [ota::channel "dc 0 ac 0.5 sin(0 0.01 1.9e6)" "dc 0 ac -0.5 sin(0 -0.01 1.9e6)"] \
        ".save v(outp) v(outn) v(inp) v(inn) [join [lmap node $nodes {string cat v(xana.xota. $node )}]] [join [lmap {node net} $cmfb_nodes {string cat v( $net )}]] [join $saves]" \
        ".control" \
        "op" \
        "let vin_cm = 0.5*(v(inp)+v(inn))" \
        "print vin_cm" \
        {*}[lmap node $nodes {string cat "let v_$node = v(xana.xota.$node)\nprint v_$node"}] \
        {*}[lmap {node net} $cmfb_nodes {string cat "let v_cmfb_$node = v($net)\nprint v_cmfb_$node"}] \
        {*}$probes \
        "ac lin 1 1.9e6 1.9e6" \
        "let gain = mag(v(outp)-v(outn))" \
        "let amp = 0.15/gain" \
        "let mamp = -amp" \
        "alter @vsigp\[sin\] = \[ 0 \$&amp 1.9e6 \]" \
        "alter @vsign\[sin\] = \[ 0 \$&mamp 1.9e6 \]" \
        "let tper = 1/1.9e6" \
        "let tstep = tper/256" \
        "let tstop = 5*tper" \
        "let tstart = 3*tper" \
        "tran \$&tstep \$&tstop \$&tstart \$&tstep" \
        "let vd = v(outp)-v(outn)" \
        "let vout_vpp = vecmax(vd) - vecmin(vd)" \
        "print vout_vpp" \
        {*}$swings \
        ".endc" \
        ".end"] \n]

    set figures [ota::figures [ota::simulate [file join $folder headroom.sp]]]
    foreach name [list vin_cm vout_vpp {*}[lmap k [dict keys $owner] {string cat hr $k}]] {
        if {![dict exists $figures $name]} { error "the deck printed no $name" }
    }

    # worst piece of each role, then the worst role
    set margins [dict create]
    set swing [dict create]
    set flow [dict create]
    dict for {k role} $owner {
        if {$role in $currents} {
            if {![dict exists $figures id$k]} { error "the deck printed no id$k" }
            if {![dict exists $flow $role]} { dict set flow $role 0.0 }
            dict set flow $role [expr {[dict get $flow $role] + [dict get $figures id$k]}]
        }
        set value [dict get $figures hr$k]
        if {![dict exists $margins $role] || $value < [dict get $margins $role]} {
            dict set margins $role $value
        }
        if {$role in $outputs} {
            if {![dict exists $figures sw$k]} { error "the deck printed no sw$k" }
            set value [dict get $figures sw$k]
            if {![dict exists $swing $role] || $value < [dict get $swing $role]} {
                dict set swing $role $value
            }
        }
    }
    puts "vin_cm = [dict get $figures vin_cm]"
    foreach node [concat $nodes [lmap {node net} $cmfb_nodes {string cat cmfb_ $node}]] {
        if {![dict exists $figures v_$node]} { error "the deck printed no v_$node" }
        puts [format "%s_v = %.4f" $node [dict get $figures v_$node]]
    }
    dict for {role value} $flow {
        puts [format "i_%s_ua = %.1f" [string tolower $role] $value]
    }
    dict for {role value} $margins {
        puts [format "hr_%s_mv = %.2f" [string tolower $role] $value]
    }
    lassign [cell_worst $margins ota] role value
    puts [format "ota_headroom_mv = %.2f" $value]
    puts "headroom: smallest margin of the OTA at $role"
    lassign [cell_worst $margins cmfb] role value
    puts [format "cmfb_headroom_mv = %.2f" $value]
    puts "headroom: smallest margin of the CMFB at $role"
    set vpp [dict get $figures vout_vpp]
    puts "vout_vpp = $vpp"
    if {abs($vpp - 0.6) < 0.018} {
        lassign [ota::worst $swing] role value
        puts [format "out_margin_mv = %.2f" $value]
        puts "headroom: smallest margin over the tone at $role"
    } else {
        puts "headroom: the tone is not 600 mVpp within 3 %; no out_margin_mv"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch headroom::main message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
