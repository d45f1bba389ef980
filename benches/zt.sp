* zt: closed-loop transimpedance of the channel over frequency
* ----------------------------------------------------------------------------
* zt.sp: channel transimpedance from the bench source, AC
* ----------------------------------------------------------------------------
.include benches/tb_lib.spice
.include spice/britia_ana.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* reset code 100000, comparator idle
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0

* source 1k || 2p a side, antisymmetric drive
Vsigp sigp mixcm dc 0 ac 0.5
Vsign sign mixcm dc 0 ac -0.5
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}

Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg

* nominal edge 1/(2 pi Rf Cf) in MHz, 2 kOhm with 8, 4 or 2 pF, as a level
Vnom fnom 0 {9.94718 * (bw > 1.5 ? 4 : (bw > 0.5 ? 2 : 1))}

.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
let fn = v(fnom)
set fnom = "$&fn"

ac dec 40 1e4 1e9

* The current is the one that enters the summing nodes, read by the
* mixer's ammeters, as the channel bench reads it at 1 MHz.
let iin = 0.5*(i(v.xmix.vip) - i(v.xmix.vin))
let zt = (v(outp) - v(outn))/iin
let zt_db = db(zt)
let zt_phase = 180/pi*cph(zt)
meas ac zt_1mhz_dbohm find zt_db at=1e6
meas ac zt_5mhz_dbohm find zt_db at=5e6
meas ac zt_10mhz_dbohm find zt_db at=10e6

* -3 dB edge against the value at 10 kHz
let edge = zt_db[0] - 3
meas ac f3db when zt_db=$&edge fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"

* against the mode's nominal edge
let edge_ratio = f3db_mhz/$fnom
echo "edge_ratio = $&edge_ratio"

* columns for the datasheet's curve
set wr_singlescale
set wr_vecnames
wrdata zt.txt zt_db zt_phase
.endc
.end
