* hd3: third harmonic of the closed TIA at 600 mVpp differential output, 1.9 MHz
* ----------------------------------------------------------------------------
* hd3.sp: third harmonic at 600 mVpp, 1.9 MHz
* ----------------------------------------------------------------------------
* The whole channel (britia_ana) with its source (tb_mixer), the next stage's
* 0.5 pF per side, the DAC at reset code and the comparator idle. An AC run at
* 1.9 MHz sets the drive so that the fundamental is 600 mVpp differential at
* the output; a transient from the operating point runs five periods, and the
* last two (after three periods for the feedforward coupling corners to
* settle) are read by a discrete Fourier sum on a uniform grid of 256 points a
* period, whole periods only. Figures: hd3_dbc, vout_vpp (the fundamental's
* peak-to-peak; hd3_dbc is printed only if it is 600 mVpp within 3 %) and
* vin_cm. The output devices' headroom at this tone is the headroom bench's.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.param f0=1.9e6
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0.01 1.9e6)
Vsign sign mixcm dc 0 ac -0.5 sin(0 -0.01 1.9e6)
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
ac lin 1 1.9e6 1.9e6
let h = mag(v(outp)-v(outn))
let amp = 0.15/h
let mamp = -amp
alter @vsigp[sin] = [ 0 $&amp 1.9e6 ]
alter @vsign[sin] = [ 0 $&mamp 1.9e6 ]
let tper = 1/1.9e6
let tstep = tper/256
let tstop = 5*tper
let tstart = 3*tper
tran $&tstep $&tstop $&tstart $&tstep
linearize v(outp) v(outn)
let vd = v(outp)-v(outn)
let nn = length(vd)
let vs = vd[0,511]
let ts = time[0,511]
let w = 2*pi*1.9e6*(ts - ts[0])
let c1 = 2*mean(vs*cos(w))
let s1 = 2*mean(vs*sin(w))
let c3 = 2*mean(vs*cos(3*w))
let s3 = 2*mean(vs*sin(3*w))
let h1 = sqrt(c1*c1+s1*s1)
let h3 = sqrt(c3*c3+s3*s3)
let vout_vpp = 2*h1
let hd3_dbc = 20*log10(h3/h1)
echo "vout_vpp = $&vout_vpp"
* the row's condition is 600 mVpp: a channel that compresses or was driven
* wrong (fundamental off by more than 3 %) loses hd3_dbc
if abs(vout_vpp - 0.6) < 0.018
  echo "hd3_dbc = $&hd3_dbc"
else
  echo "hd3: the fundamental is not 600 mVpp within 3 %; no hd3_dbc"
end
.endc
.end
