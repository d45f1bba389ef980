* railstart: the channel leaves a rail and a slow power-up (second design review, case 2)
* ----------------------------------------------------------------------------
* railstart.sp: start-up from the rails and supply ramps
* ----------------------------------------------------------------------------
* britia_ana with its source (tb_mixer), the next stage's 0.5 pF per side, the
* DAC at reset code and the comparator idle. A passive mixer carries no DC, so
* the summing nodes follow the outputs through Rf; a second stable state at a
* rail would keep the channel dead. Four starts in one run:
*   lo    supply and reference on; inputs and outputs held at 0 V by bench
*         switches for 2 us, then let go; 8 us to recover
*   hi    the same with the four nodes held at vdd
*   ramp  supply and reference ramped from 0 over 1 ms, then 20 us held
*   fast  supply and reference ramped from 0 over 1 us, 6 us in all
* Figures: cm_err_mv, the worst |output common mode - vcm| at the end of the
* three starts; diff_mv, the worst |v(outp) - v(outn)| there; and each start's
* own (cm_err_lo_mv, ...); vin_cm at the end of the ramp start (DR-4). A start whose hold did not bring the outputs
* within 50 mV of its rail at 1.9 us voids both worst-case figures, so a bench
* switch that fails can't pass the rows.
* Ripple on the ramp (design review R-5): while vdd passes 0.9 to 1.14 V
* (1.14 V is the ramp's end at the low-supply corners) the outputs' common
* mode and difference are compared with their own 1 us moving averages, which
* follow the ramp's straight slope exactly; cm_ripple_mv and diff_ripple_mv
* are the largest deviations there. The step is fine only in that window:
* from 2 us before it, a bench sine on a bench capacitor makes the step
* control take about 28 points a period (2 MHz, 18 ns), and a second sine of
* opposite sign ends it a whole number of periods later. Both figures are lost
* if the window is not covered.
* Fast start (R-5): cm_fall_fast_mv, the largest fall of the output common
* mode below its running maximum, from when vdd passes 0.9 V on a 1 us ramp
* to 6 us.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.param tramp=1m
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Iref vdd iref pwl(0 10u 1 10u)
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Vsigp sigp mixcm 0
Vsign sign mixcm 0
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_mixer}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
* bench switches to the low rail (control vlo) and to the high rail (vhi)
Vlo vlo 0 0
Vhi vhi 0 0
S1 outp 0 vlo 0 swrail
S2 outn 0 vlo 0 swrail
S3 inp 0 vlo 0 swrail
S4 inn 0 vlo 0 swrail
S5 outp vdd vhi 0 swrail
S6 outn vdd vhi 0 swrail
S7 inp vdd vhi 0 swrail
S8 inn vdd vhi 0 swrail
.save v(outp) v(outn) v(inp) v(inn) v(vdd) v(xana.vcm)
* step forcing for the ripple window, off until the ramp start
Vfine1 fine mid1 sin(0 0 2e6 0)
Vfine2 mid1 0 sin(0 0 2e6 0)
Cfine fine 0 1p
.model swrail sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
set worstcm = 0
set worstdf = 0
set held = 1
foreach k 1 2 3
  if $k = 1
    set start = lo
    alter @vlo[pwl] = [ 0 1 2u 1 2.01u 0 ]
    alter @vhi[pwl] = [ 0 0 1 0 ]
    tran 2n 10u 0 20n uic
  end
  if $k = 2
    set start = hi
    alter @vlo[pwl] = [ 0 0 1 0 ]
    alter @vhi[pwl] = [ 0 1 2u 1 2.01u 0 ]
    tran 2n 10u 0 20n uic
    let vn = v(vdd)
    let vn0 = vn[0]
    set vnom = "$&vn0"
  end
  if $k = 3
    set start = ramp
    alter @vhi[pwl] = [ 0 0 1 0 ]
    alter @vdd[pwl] = [ 0 0 1m $vnom ]
    alter @iref[pwl] = [ 0 0 1m 10u ]
    let vtop = $vnom
    if vtop > 1.14
      let vtop = 1.14
    end
    set vtop = "$&vtop"
    let tlo = 0.9/$vnom*1m
    let thi = $vtop/$vnom*1m
    let tf1 = tlo - 2u
    let tf2 = tf1 + 0.5e-6*ceil((thi - tf1 + 1u)/0.5e-6)
    alter @vfine1[sin] = [ 0 1 2e6 $&tf1 ]
    alter @vfine2[sin] = [ 0 -1 2e6 $&tf2 ]
    tran 10n 1.02m $&tf1 1u
  end
  let n = length(time)
  if $k < 3
    meas tran holdp$k find v(outp) at=1.9u
    meas tran holdn$k find v(outn) at=1.9u
    meas tran holdv$k find v(vdd) at=1.9u
    let rail = ($k - 1)*holdv$k
    let ep = abs(holdp$k - rail)
    let en = abs(holdn$k - rail)
    if ep > 0.05
      set held = 0
      echo "railstart: outp was not held at its rail in start $start"
    end
    if en > 0.05
      set held = 0
      echo "railstart: outn was not held at its rail in start $start"
    end
  end
  let cm = 0.5*(v(outp)+v(outn))
  let vcmv = v(xana.vcm)
  let vd = v(outp) - v(outn)
  let cmerr = 1000*abs(cm[n-1] - vcmv[n-1])
  let df = 1000*abs(vd[n-1])
  echo "cm_err_{$start}_mv = $&cmerr"
  if $k = 3
    let vcmi = 0.5*(v(inp) + v(inn))
    let vin_cm = vcmi[n-1]
    echo "vin_cm = $&vin_cm"
  end
  echo "diff_{$start}_mv = $&df"
  let w1 = $worstcm
  if cmerr > w1
    set worstcm = "$&cmerr"
  end
  let w2 = $worstdf
  if df > w2
    set worstdf = "$&df"
  end
end
* ramp start: ripple about the 1 us moving average (running sums, 10 ns grid)
linearize v(outp) v(outn) v(vdd)
let cmw = 0.5*(v(outp) + v(outn))
let dfw = v(outp) - v(outn)
let vdw = v(vdd)
let nw = length(cmw)
let half = 50
let span = 2*half + 1
if nw > 4*span
  let count = vector(nw) + 1
  let cms = avg(cmw)*count
  let dfs = avg(dfw)*count
  let last = nw - 1
  let cmavg = (cms[span,last] - cms[0,last-span])/span
  let dfavg = (dfs[span,last] - dfs[0,last-span])/span
  let cmmid = cmw[half+1,last-half]
  let dfmid = dfw[half+1,last-half]
  let vdmid = vdw[half+1,last-half]
  let inside = (vdmid ge 0.9)*(vdmid le $vtop - 1m)
  let covered = vecmax(inside)
  let cm_ripple_mv = 1000*vecmax(abs(cmmid - cmavg)*inside)
  let diff_ripple_mv = 1000*vecmax(abs(dfmid - dfavg)*inside)
  if covered > 0.5
    echo "cm_ripple_mv = $&cm_ripple_mv"
    echo "diff_ripple_mv = $&diff_ripple_mv"
  else
    echo "railstart: vdd never passed 0.9 V in the saved window; no ripple figures"
  end
else
  echo "railstart: the ripple window holds too few points; no ripple figures"
end
* fast start (R-5): a 1 us supply ramp, as the channel bench has it, and the
* largest fall of the output common mode below its running maximum from when
* vdd passes 0.9 V; a start that rises without ringing falls by millivolts
alter @vfine1[sin] = [ 0 0 2e6 0 ]
alter @vfine2[sin] = [ 0 0 2e6 0 ]
alter @vdd[pwl] = [ 0 0 1u $vnom ]
alter @iref[pwl] = [ 0 0 1u 10u ]
tran 2n 6u 0 2n
linearize v(outp) v(outn) v(vdd)
let cmf = 0.5*(v(outp) + v(outn))
let vdf = v(vdd)
let nf = length(cmf)
let j = 0
while vdf[j] < 0.9
  let j = j + 1
end
let peak = cmf[j]
let fall = 0
while j < nf
  if cmf[j] > peak
    let peak = cmf[j]
  end
  if peak - cmf[j] > fall
    let fall = peak - cmf[j]
  end
  let j = j + 1
end
let cm_fall_fast_mv = 1000*fall
echo "cm_fall_fast_mv = $&cm_fall_fast_mv"
if $held = 1
  echo "cm_err_mv = $worstcm"
  echo "diff_mv = $worstdf"
end
.endc
.end
