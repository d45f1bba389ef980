# ----------------------------------------------------------------------------
# ff2loop.tcl: FF2 inverter's PMOS self-bias loop, broken at the gates
# ----------------------------------------------------------------------------
# The closed channel at its operating point. Each FF2 inverter takes its
# PMOS gate's DC from its own output through rppd; both loops are broken by
# Tian's method between that resistor (driver) and the PMOS gate (load), and
# injected together in common mode and in differential mode. Figures:
# pm_deg (the smaller), pm_cm_deg, pm_dm_deg, ugf_mhz (at the smaller), vin_cm.

source [file join [file dirname [file normalize [info script]]] ota_netlist.tcl]

proc main {} {
    lassign [ota::setting] header netlist folder

    # the PMOS of each inverter, and the resistor on its gate
    set text [ota::load $netlist]
    set cell [ota::subckt $text britia_ota]
    set elements [dict get $cell elements]
    set breaks {}
    foreach side {p n} {
        set output f2$side
        set gate gp$side
        ota::pieces $elements sg13_lv_pmos $output $gate vdd
        set resistors [ota::touching $elements rppd $gate]
        set elements [ota::cut $elements $resistors $gate ${gate}drive]
        lappend breaks ${gate}drive $gate
    }
    set extra [concat [ota::tian 1 {*}[lrange $breaks 0 1]] [ota::tian 2 {*}[lrange $breaks 2 3]]]
    ota::save [file join $folder broken.spice] \
        [ota::rewrite $text britia_ota [dict get $cell ports] $elements $extra]

    # deck
    ota::save [file join $folder ff2loop.sp] [join [list \
        "* ff2loop: FF2 self-bias loops by Tian's method" \
        ".include $header" \
        ".include broken.spice" \
        ".include [file join $ota::root benches tb_lib.spice]" \
        ".include [file join $ota::root spice britia_ana.spice]" \
        [ota::channel] \
        [ota::tian_sources 2] \
        ".control" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "op" \
        "let vin_cm = 0.5*(v(inp)+v(inn))" \
        "print vin_cm" \
        [ota::tian_runs xana.xota $breaks {1 1} cm] \
        [ota::tian_runs xana.xota $breaks {1 -1} dm] \
        ".endc" \
        ".end"] \n]

    set log [ota::simulate [file join $folder ff2loop.sp] cm_v.txt cm_i.txt dm_v.txt dm_i.txt]
    set figures [ota::figures $log]
    if {![dict exists $figures vin_cm]} { error "the deck printed no vin_cm" }
    set cm [ota::tian_margin [file join $folder cm_v.txt] [file join $folder cm_i.txt]]
    set dm [ota::tian_margin [file join $folder dm_v.txt] [file join $folder dm_i.txt]]
    set worst [expr {[dict get $cm pm] <= [dict get $dm pm] ? $cm : $dm}]
    puts "vin_cm = [dict get $figures vin_cm]"
    puts [format "pm_cm_deg = %.3f" [dict get $cm pm]]
    puts [format "pm_dm_deg = %.3f" [dict get $dm pm]]
    puts [format "pm_deg = %.3f" [dict get $worst pm]]
    puts [format "ugf_mhz = %.4g" [expr {[dict get $worst ugf] / 1e6}]]
}

if {[catch main message]} {
    puts stderr "ff2loop: $message"
    exit 1
}
