* loop: differential loop gain and phase margin of the closed TIA
* ----------------------------------------------------------------------------
* loop.sp: differential loop gain and phase margin
* ----------------------------------------------------------------------------
* The whole channel (tb_ana_open: britia_ana with its loops brought out) with
* its source (tb_mixer), the next stage's 0.5 pF per side, the DAC at reset
* code and the comparator idle. The differential loop is broken at the OTA's
* output pins by Tian's method (M. Tian et al., "Striving for small-signal
* stability", section on the double-injection method), injected
* antisymmetrically so that the common-mode loop stays closed and unexcited:
* run 1 a voltage +-1 in series (driver side otp/otn, load side outp/outn),
* run 2 a current +-1 into the load side. With Tv = -vdrv/vload and
* Ti = -i/(1 + i), the return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2).
* (The formula was checked here against a loop with a known return ratio.)
* Figures: pm_deg = 180 + phase(T) at |T| = 1, ugf_mhz, and vin_cm.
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
Vsigp sigp mixcm 0
Vsign sign mixcm 0
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}
Xch vdd 0 iref inp inn otp otn outp outn cmc cmc d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 tb_ana_open
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
* the break: + side on the OTA's pin (driver), - side on the channel output (load)
Vbp otp outp dc 0 ac 1
Vbn otn outn dc 0 ac -1
Ibp 0 outp dc 0 ac 0
Ibn 0 outn dc 0 ac 0
.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
ac dec 40 1e4 1e10
let vy1 = v(otp)-v(otn)
let vx1 = v(outp)-v(outn)
alter vbp ac = 0
alter vbn ac = 0
alter ibp ac = 1
alter ibn ac = -1
ac dec 40 1e4 1e10
let id2 = 0.5*(i(vbp)-i(vbn))
let tv = -ac1.vy1/ac1.vx1
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -i/(1+i), multiplied out so that
* a load side of near-infinite impedance (i -> -1) stays finite
let t = (-tv*id2 - 1 - id2)/(tv*(1+id2) + id2 + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* the smallest margin over every crossing of |T| = 1 (phase interpolated
* between the two points either side); nothing is printed if T never
* crosses, or if T is not a negative feedback at the lowest frequency
let n = length(tdb)
let pm = 1000
let fu = 0
let k = 1
while k < n
  let a0 = tdb[k-1]
  let a1 = tdb[k]
  if a0*a1 <= 0
    let fr = a0/(a0-a1)
    let ph = tph[k-1] + fr*(tph[k]-tph[k-1])
    let m = 180 + ph
    if m < pm
      let pm = m
      let fu = real(frequency[k-1] + fr*(frequency[k]-frequency[k-1]))
    end
  end
  let k = k + 1
end
let lowok = 0
let ph0 = abs(tph[0])
if tdb[0] > 0
  if ph0 < 90
    let lowok = 1
  end
end
let valid = 0
if pm < 1000
  let valid = lowok
end
if valid > 0
  let pm_deg = pm
  let ugf_mhz = fu/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop: no valid crossing of |T| = 1 (or no negative feedback at low frequency); no figure"
end
.endc
.end
