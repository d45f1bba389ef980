* fb_alone: feedback time constant of britia_fb alone, against reference devices
* ----------------------------------------------------------------------------
* fb_alone.sp: britia_fb's Rf Cf in each mode, per side, at 1 MHz
* ----------------------------------------------------------------------------
* britia_fb as signoff simulates it (its extraction once drawn), the mode
* pins through the register's buffers. Stiff sources hold each summing node
* at 0.55 vdd (the channel's 0.545 to 0.559 vdd, runs/zt.md) and each output
* at vcm, 0.6 vdd, which the CMFB holds in the channel. The summing nodes
* are driven in antiphase, as the channel drives them, and the current that
* each output's source takes, over its own summing node's voltage, is that
* side's feedback admittance: real part 1/Rf, imaginary part w Cf. Couplings
* across the sides (inp to outn, x2n, x4n) count as they do in the channel;
* loads to ground do not enter.
*
* The reference is the mode's target network at the same levels: one rppd
* of Rf's size and 9, 17 or 34 cap_cmim units of 12.6 um, the units that
* centred the modes on the schematic with its former wire estimates. Both
* follow every corner alike, so the ratio of the two time constants is the
* cell's own error at any corner. C1's units are drawn smaller than 12.6 um
* to offset the drawn cell's switches and wiring, so the schematic alone
* reads the 40 MHz mode low by the extras it lacks.
.include benches/tb_lib.spice
.param vsum={0.55*vdd} vout={0.6*vdd}
.param unit=12.6u
.param units={bw > 1.5 ? 9 : (bw > 0.5 ? 17 : 34)}
Vdd vdd 0 {vdd}

* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg

Xfb vdd 0 inp inn outp outn bw1 bw0 britia_fb
Vinp inp 0 dc {vsum} ac 1
Vinn inn 0 dc {vsum} ac 1 180
Voutp outp 0 {vout}
Voutn outn 0 {vout}

* reference: Rf and the mode's units
XRR  rin rout 0 rppd w=2u l=15.2u b=0
XCR  rout rin cap_cmim w={unit} l={unit} m={units}
Vrin rin 0 dc {vsum} ac 1
Vrout rout 0 {vout}

.control
ac lin 1 1e6 1e6
let w = 2*pi*1e6

* ---- reference ----------------------------------------------------------------
let yr = i(vrout)/v(rin)
let taur = imag(yr)/real(yr)/w

* ---- each side, both driven -------------------------------------------------
let yp = i(voutp)/v(inp)
let rf_p_ohm = 1/real(yp)
let cf_p_pf = 1e12*imag(yp)/w
let taup = imag(yp)/real(yp)/w
echo "rf_p_ohm = $&rf_p_ohm"
echo "cf_p_pf = $&cf_p_pf"
let yn = i(voutn)/v(inn)
let rf_n_ohm = 1/real(yn)
let cf_n_pf = 1e12*imag(yn)/w
let taun = imag(yn)/real(yn)/w
echo "rf_n_ohm = $&rf_n_ohm"
echo "cf_n_pf = $&cf_n_pf"

* ---- against the reference, and P against N ----------------------------------
let tau_p_err_pct = 100*(taup/taur - 1)
let tau_n_err_pct = 100*(taun/taur - 1)
echo "tau_p_err_pct = $&tau_p_err_pct"
echo "tau_n_err_pct = $&tau_n_err_pct"
let tau_err_pct = tau_p_err_pct
if abs(tau_n_err_pct) > abs(tau_p_err_pct)
  let tau_err_pct = tau_n_err_pct
end
echo "tau_err_pct = $&tau_err_pct"
let pn_imbalance_pct = 100*(taup/taun - 1)
echo "pn_imbalance_pct = $&pn_imbalance_pct"
.endc
.end
