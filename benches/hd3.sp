* hd3: third harmonic of the closed TIA at 600 mVpp differential output, 1.9 MHz
* ----------------------------------------------------------------------------
* hd3.sp: third harmonic at 600 mVpp, 1.9 MHz
* ----------------------------------------------------------------------------
* The whole channel (britia_ana) with its source (tb_mixer), the next stage's
* 0.5 pF per side, the DAC at reset code and the comparator idle. The tone
* sits at 0.19 of the mode's edge: 1.9, 3.8 or 7.6 MHz. An AC run at the tone
* sets the drive so that the fundamental is 600 mVpp differential at the
* output; a transient from the operating point runs 1.58 us (three periods
* at 1.9 MHz) for the feedforward coupling corners to settle, then two
* periods, which are read by a discrete Fourier sum on a uniform grid of 256
* points a period. Figures: hd3_dbc, vout_vpp (the fundamental's
* peak-to-peak; hd3_dbc is printed only if it is 600 mVpp within 3 %), p_mw
* (vdd times the mean supply current, the reference included, over the two
* periods) and vin_cm. The output devices' headroom is the headroom bench's,
* read at 1.9 MHz in every mode.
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
Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0.01 {f0})
Vsign sign mixcm dc 0 ac -0.5 sin(0 -0.01 {f0})
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg

* the tone, also as a level for the control block
.param f0={1.9e6 * (bw > 1.5 ? 4 : (bw > 0.5 ? 2 : 1))}
Vf0 ftone 0 {f0}
.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
let fv = v(ftone)
set f0 = "$&fv"
ac lin 1 $f0 $f0
let h = mag(v(outp)-v(outn))
let amp = 0.15/h
let mamp = -amp
alter @vsigp[sin] = [ 0 $&amp $f0 ]
alter @vsign[sin] = [ 0 $&mamp $f0 ]
let tper = 1/$f0
let tstep = tper/256
let tstart = 3/1.9e6
let tstop = tstart + 2*tper
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn) i(vdd) v(vdd)
let vd = v(outp)-v(outn)
let nn = length(vd)
let vs = vd[0,511]
let ts = time[0,511]
let w = 2*pi*$f0*(ts - ts[0])
let c1 = 2*mean(vs*cos(w))
let s1 = 2*mean(vs*sin(w))
let c3 = 2*mean(vs*cos(3*w))
let s3 = 2*mean(vs*sin(3*w))
let h1 = sqrt(c1*c1+s1*s1)
let h3 = sqrt(c3*c3+s3*s3)
let vout_vpp = 2*h1
let hd3_dbc = 20*log10(h3/h1)
echo "vout_vpp = $&vout_vpp"
let pw = -i(vdd)*v(vdd)
let p_mw = 1000*mean(pw[0,511])
echo "p_mw = $&p_mw"
* the row's condition is 600 mVpp: a channel that compresses or was driven
* wrong (fundamental off by more than 3 %) loses hd3_dbc
if abs(vout_vpp - 0.6) < 0.018
  echo "hd3_dbc = $&hd3_dbc"
else
  echo "hd3: the fundamental is not 600 mVpp within 3 %; no hd3_dbc"
end
.endc
.end
