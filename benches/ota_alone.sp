* ota_alone: open-loop gain of the drawn OTA core at 10 MHz, in its own cells
* ----------------------------------------------------------------------------
* ota_alone.sp: drawn OTA core with its bias, CMFB and DAC
* ----------------------------------------------------------------------------
* The OTA as signoff simulates it from its extracted layout, with the cells
* that serve it in the channel as schematics: britia_bias from the bench's
* 10 uA reference, britia_cmfb holding the outputs' common mode, britia_dac
* at its reset code (100000) on the summing nodes (design review DR-4), and
* the comparator idle on the outputs. Loads as in ota_ol: britia_fb in the
* 10 MHz mode to an AC ground gp/gn (1 F, with a 1 GH choke back to the
* summing node for DC) and 0.5 pF per side. The differential input comes
* from an ideal source through 1 F (DC free).
* Figures: gain_db at 10 MHz, dc_gain_db at 1 kHz, ugf_mhz, vin_cm.
.include spice/britia_cmfb.spice
.include spice/britia_bias.spice
.include spice/britia_dac.spice
.include spice/britia_comp.spice
.include spice/britia_fb.spice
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

* ---- feedback network in the 10 MHz mode, and load
Xfb vdd 0 gp gn outp outn bw1 bw0 britia_fb
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
Cgp gp 0 1
Cgn gn 0 1
Lgp gp inp 1G
Lgn gn inn 1G
CLp outp 0 0.5p
CLn outn 0 0.5p

* ---- differential drive
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Cinp sp inp 1
Cinn sn inn 1

.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
ac dec 40 1e3 1e10
let adb = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_db find adb at=10e6
meas ac dc_gain_db find adb at=1e3
meas ac ugf when adb=0 fall=1
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
