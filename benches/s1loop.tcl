# ----------------------------------------------------------------------------
# s1loop.tcl: stage-1 local CMFB loop, broken at the loads' gates
# ----------------------------------------------------------------------------
# The closed channel at its operating point; the loop that holds the
# stage-1 outputs' common mode is broken by Tian's method between the sense
# node s1cm (driver) and the gates of the PMOS loads ML1P and ML1N (load).
# Every other loop stays closed. Figures: pm_deg, ugf_mhz, vin_cm.

source [file join [file dirname [file normalize [info script]]] ota_netlist.tcl]

proc main {} {
    lassign [ota::setting] header netlist folder

    # loads found by their nets, gates moved to the load side
    set text [ota::load $netlist]
    set cell [ota::subckt $text britia_ota]
    set elements [dict get $cell elements]
    set loads [concat [ota::pieces $elements sg13_lv_pmos s1p s1cm vdd] \
                      [ota::pieces $elements sg13_lv_pmos s1n s1cm vdd]]
    set elements [ota::cut $elements $loads s1cm s1cmload]
    ota::save [file join $folder broken.spice] \
        [ota::rewrite $text britia_ota [dict get $cell ports] $elements [ota::tian 1 s1cm s1cmload]]

    # deck
    ota::save [file join $folder s1loop.sp] [join [list \
        "* s1loop: stage-1 local CMFB loop by Tian's method" \
        ".include $header" \
        ".include broken.spice" \
        ".include [file join $ota::root benches tb_lib.spice]" \
        ".include [file join $ota::root spice britia_ana.spice]" \
        [ota::channel] \
        [ota::tian_sources 1] \
        ".control" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "op" \
        "let vin_cm = 0.5*(v(inp)+v(inn))" \
        "print vin_cm" \
        [ota::tian_runs xana.xota {s1cm s1cmload} {1} s1] \
        ".endc" \
        ".end"] \n]

    set log [ota::simulate [file join $folder s1loop.sp] s1_v.txt s1_i.txt]
    set figures [ota::figures $log]
    if {![dict exists $figures vin_cm]} { error "the deck printed no vin_cm" }
    set loop [ota::tian_margin [file join $folder s1_v.txt] [file join $folder s1_i.txt]]
    puts "vin_cm = [dict get $figures vin_cm]"
    puts [format "pm_deg = %.3f" [dict get $loop pm]]
    puts [format "ugf_mhz = %.4g" [expr {[dict get $loop ugf] / 1e6}]]
}

if {[catch main message]} {
    puts stderr "s1loop: $message"
    exit 1
}
