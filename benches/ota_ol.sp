* ota_ol: open-loop differential gain of the OTA at the channel's operating point
* ----------------------------------------------------------------------------
* ota_ol.sp: OTA open-loop gain at the channel's point
* ----------------------------------------------------------------------------
* OTA, global CMFB, bias and the offset DAC at its reset code (100000) as
* transistors (design review DR-4). Each output is loaded by britia_fb in
* the mode (bw) to an AC ground at vin_cm, and by the next
* stage's 0.5 pF and the comparator (clkc low). The AC ground is node gp/gn:
* 1 F to ground for AC, and a 1 GH choke back to the summing node for DC, so
* the DC loop is closed through the very Rf of the load and every DC level is
* the channel's. The differential input comes from an ideal source through
* 1 F (DC free). Figures: gain_db at 10 MHz (the specification's row),
* edge_gain_db at the mode's edge (10, 20 or 40 MHz), dc_gain_db at 1 kHz
* (below the feedforward coupling corners), ugf_mhz, and vin_cm, the summing
* nodes' common mode.
.include benches/tb_lib.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Xota  vdd 0 inp inn outp outn cmc ib1 ib2 ibff      britia_ota
Xcmfb vdd 0 outp outn vcm cmc ibc                  britia_cmfb
Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm          britia_bias
Xdac  vdd 0 d5 d4 d3 d2 d1 d0 inp inn ibd          britia_dac
Xcomp vdd 0 outp outn clkc q qb                    britia_comp
* the feedback network in the mode, from each output to its AC ground gp/gn
Xfb vdd 0 gp gn outp outn bw1 bw0 britia_fb
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
* the mode's edge in MHz, as a level for the control block
Vfe fedge 0 {10 * (bw > 1.5 ? 4 : (bw > 0.5 ? 2 : 1))}
Cgp gp 0 1
Cgn gn 0 1
Lgp gp inp 1G
Lgn gn inn 1G
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Cinp sp inp 1
Cinn sn inn 1
CLp outp 0 0.5p
CLn outn 0 0.5p
.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
let fe = 1e6*v(fedge)
set fedge = "$&fe"
ac dec 40 1e3 1e10
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_db find adb at=10e6
meas ac edge_gain_db find adb at=$fedge
meas ac dc_gain_db find adb at=1e3
meas ac ugf when adb=0 fall=1
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"

* columns for the datasheet's curve
let aph = 180/pi*cph(a)
set wr_singlescale
set wr_vecnames
wrdata ota_ol.txt adb aph
.endc
.end
