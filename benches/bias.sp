* bias: britia_bias's output currents and mirror headroom in the channel
* ----------------------------------------------------------------------------
* bias.sp: bias mirror currents and headroom in the channel
* ----------------------------------------------------------------------------
* britia_ana at DC with its source, the DAC at reset code and the comparator
* idle, so every bias output drives its own consumer at the channel's
* operating point. Currents are the output cascodes' drain currents against
* the bench's exact 10 uA reference. Headroom is Vds - Vdsat (PSP's vdss) of
* every mirror device that must stay saturated for its ratio to hold. The
* cascodes inside the two diodes (MN1C, MP1C) are printed on their own,
* because their state moves the ratio but not the diode. The iref pin's
* level and the outputs' common mode are printed for the datasheet's pins.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Vsigp sigp mixcm 0
Vsign sign mixcm 0
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
.control
op

* ---- pin levels for the datasheet ------------------------------------------
let iref_v = v(iref)
let outcm_v = 0.5*(v(outp) + v(outn))
echo "iref_v = $&iref_v"
echo "outcm_v = $&outcm_v"

* ---- output currents ----------------------------------------------------
let iref = 10e-6
let ib1 = abs(@n.xana.xbias.xmo1c.nsg13_lv_pmos[ids])
let ib2 = abs(@n.xana.xbias.xmo2c.nsg13_lv_pmos[ids])
let ibff = abs(@n.xana.xbias.xmo3c.nsg13_lv_pmos[ids])
let ibc = abs(@n.xana.xbias.xmo4c.nsg13_lv_pmos[ids])
let ibd = abs(@n.xana.xbias.xmo5c.nsg13_lv_pmos[ids])
let ib1_ua = 1e6*ib1
let ib2_ua = 1e6*ib2
let ibff_ua = 1e6*ibff
let ibc_ua = 1e6*ibc
let ibd_ua = 1e6*ibd
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibff_ua = $&ibff_ua"
echo "ibc_ua = $&ibc_ua"
echo "ibd_ua = $&ibd_ua"

* worst ratio error, ib1 is 2.4 units and ib2 two
let e1 = abs(ib1/(2.4*iref) - 1)
let e2 = abs(ib2/(2*iref) - 1)
let e3 = abs(ibff/iref - 1)
let e4 = abs(ibc/iref - 1)
let e5 = abs(ibd/iref - 1)
compose errors values e1 e2 e3 e4 e5
let ib_err_pct = 100*vecmax(errors)
echo "ib_err_pct = $&ib_err_pct"

* ---- headroom -----------------------------------------------------------
let mn1 = abs(@n.xana.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xana.xbias.xmn1.nsg13_lv_nmos[vdss])
let mn2 = abs(@n.xana.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xana.xbias.xmn2.nsg13_lv_nmos[vdss])
let mn2c = abs(@n.xana.xbias.xmn2c.nsg13_lv_nmos[vds]) - abs(@n.xana.xbias.xmn2c.nsg13_lv_nmos[vdss])
let mp1 = abs(@n.xana.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmp1.nsg13_lv_pmos[vdss])
let mo1 = abs(@n.xana.xbias.xmo1.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo1.nsg13_lv_pmos[vdss])
let mo2 = abs(@n.xana.xbias.xmo2.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo2.nsg13_lv_pmos[vdss])
let mo3 = abs(@n.xana.xbias.xmo3.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo3.nsg13_lv_pmos[vdss])
let mo4 = abs(@n.xana.xbias.xmo4.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo4.nsg13_lv_pmos[vdss])
let mo5 = abs(@n.xana.xbias.xmo5.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo5.nsg13_lv_pmos[vdss])
let mo1c = abs(@n.xana.xbias.xmo1c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo1c.nsg13_lv_pmos[vdss])
let mo2c = abs(@n.xana.xbias.xmo2c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo2c.nsg13_lv_pmos[vdss])
let mo3c = abs(@n.xana.xbias.xmo3c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo3c.nsg13_lv_pmos[vdss])
let mo4c = abs(@n.xana.xbias.xmo4c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo4c.nsg13_lv_pmos[vdss])
let mo5c = abs(@n.xana.xbias.xmo5c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmo5c.nsg13_lv_pmos[vdss])
compose margins values mn1 mn2 mn2c mp1 mo1 mo2 mo3 mo4 mo5 mo1c mo2c mo3c mo4c mo5c
let bias_margin_mv = 1000*vecmin(margins)
echo "bias_margin_mv = $&bias_margin_mv"
compose outputs values mo1c mo2c mo3c mo4c mo5c
let out_margin_mv = 1000*vecmin(outputs)
echo "out_margin_mv = $&out_margin_mv"

* diode cascodes
let mn1c_margin_mv = 1000*(abs(@n.xana.xbias.xmn1c.nsg13_lv_nmos[vds]) - abs(@n.xana.xbias.xmn1c.nsg13_lv_nmos[vdss]))
let mp1c_margin_mv = 1000*(abs(@n.xana.xbias.xmp1c.nsg13_lv_pmos[vds]) - abs(@n.xana.xbias.xmp1c.nsg13_lv_pmos[vdss]))
echo "mn1c_margin_mv = $&mn1c_margin_mv"
echo "mp1c_margin_mv = $&mp1c_margin_mv"

* Vds steps that the diode cascodes leave: MN2 against MN1, the outputs against MP1
let dvn_mv = 1000*(v(xana.xbias.xn2) - v(xana.xbias.xn1))
let dvp_mv = 1000*(v(xana.xbias.xp1) - v(xana.xbias.xo3))
echo "dvn_mv = $&dvn_mv"
echo "dvp_mv = $&dvp_mv"

* ---- vcm and the summing nodes ------------------------------------------
let vcm_ratio = v(xana.vcm)/v(vdd)
echo "vcm_ratio = $&vcm_ratio"
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
.endc
.end
