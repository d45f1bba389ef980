* cmloop: phase margin of the global common-mode feedback loop
* ----------------------------------------------------------------------------
* cmloop.sp: global CM loop margin, broken at cmc
* ----------------------------------------------------------------------------
* The whole channel (tb_ana_open) with its source, loads, the DAC at reset
* code and the comparator idle, as in the loop bench. The global CM loop is
* broken at cmc, between the CMFB amplifier's output (driver, cmcc) and the
* OTA's cmc devices (load, cmco), by Tian's method (single-ended: run 1 a
* voltage in series, run 2 a current into the load side; T = (Tv Ti - 1) /
* (Tv + Ti + 2)). Rf, Cf, the inputs and both feedforward paths stay closed,
* so their own common-mode feedback is part of the plant and not counted as
* loop gain of the CMFB (second design review, case 1: injecting at the OTA
* outputs would read Lff + Lcmfb and pass a poorly damped CMFB loop).
* Figures: pm_deg = 180 + phase(T) at |T| = 1 (smallest over every
* crossing), ugf_mhz, and vin_cm.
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
Xch vdd 0 iref inp inn outp outn outp outn cmco cmcc d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 tb_ana_open
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
* the break: + side on the CMFB's output (driver), - side on the OTA's cmc (load)
Vb cmcc cmco dc 0 ac 1
Ib 0 cmco dc 0 ac 0
.control
op
let vincm = 0.5*(v(inp)+v(inn))
echo "vin_cm = $&vincm"
ac dec 40 1e4 1e10
let vy1 = v(cmcc)
let vx1 = v(cmco)
alter vb ac = 0
alter ib ac = 1
ac dec 40 1e4 1e10
let i2 = i(vb)
let tv = -ac1.vy1/ac1.vx1
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -i/(1+i), multiplied out so that
* a load side of near-infinite impedance (a gate: i -> -1) stays finite
let t = (-tv*i2 - 1 - i2)/(tv*(1+i2) + i2 + 2)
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
  echo "cmloop: no valid crossing of |T| = 1 (or no negative feedback at low frequency); no figure"
end
.endc
.end
