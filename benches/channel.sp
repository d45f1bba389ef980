* channel: the whole britia channel does its job, from power-up to the wanted tone
* ----------------------------------------------------------------------------
* channel.sp: whole channel from power-up through trim to the tone
* ----------------------------------------------------------------------------
* britia_ana (all five blocks as transistors) with its source (tb_mixer), the
* next stage's 0.5 pF per side, and the SAR trim logic (rtl/britia_sar.sv)
* running through d_cosim and Verilator on a 10 MHz bench clock. Sequence:
*   0 to 1 us     supply ramp 0 to vdd; the bench's 10 uA reference ramps with it
*   1 to 5 us     rst_n low: code 100000, clkc low (start-up is judged here)
*   5 us          rst_n released; the SAR trims (done due near 6.5 us)
*   done + 0.2 us the offset after trim is read, with no input
*   8 us          a 1 MHz tone of about 300 mVpp differential output starts
*   9 to 11 us    two whole tone periods are read
* Figures:
*   start_us  time from the end of the ramp until the output common mode and
*             the supply current hold within 2 % of their final values (the
*             means over the last two tone periods, design review DR-7),
*             judged up to the release; nothing if not settled by then
*   done_us   time from the release until done rose
*   offset_mv v(outp) - v(outn) 200 ns after done
*   spur_dbc  the largest output component in any 0.5 MHz bin from 0.5 to
*             249.5 MHz but the tone's own, against the tone (the tone's
*             harmonics are counted; they are far below -40 dBc)
*   rest_dbc  the largest remainder of v(outp,outn) on the simulator's own
*             time points after the tone and the DC level are taken out,
*             against the tone. It catches what the 2 ns grid folds, above
*             all a ring near the loop's 220 to 310 MHz crossover. No single
*             component can exceed it.
*   zt_dbohm  |v(outp,outn)| over the differential input current at 1 MHz;
*             printed only if done rose, |offset_mv| <= 20, spur_dbc <= -40
*             and rest_dbc <= -40 (DR-7: a failed trim or an oscillating
*             channel loses the figure)
*   p_mw      supply power (vdd times the mean supply current, the reference
*             included) over the two tone periods; printed only if done rose
*   vout_vpp, vin_cm, code (the trimmed code)
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.include benches/tb_sar.spice
.model sar_cosim d_cosim(simulation="$ROOT/build/britia_sar_cosim.so")
.param tr=1u trel=5u ttone=8u
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Iref vdd iref pwl(0 0 {tr} 10u)
* bench clock, 10 MHz, 0/1 V, sampled into the logic by an ADC bridge
Vclk clk_a 0 pulse(0 1 50n 1n 1n 49n 100n)
Vrst rstn_a 0 pwl(0 0 {trel} 0 {trel+1n} 1)
Xsar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd tb_sar
* the tone: 37.5 mV peak a side gives about 150 mV peak differential output
Vsigp sigp mixcm dc 0 sin(0 37.5m 1e6 {ttone})
Vsign sign mixcm dc 0 sin(0 -37.5m 1e6 {ttone})
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_mixer}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
.save v(outp) v(outn) v(inp) v(inn) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd) v(vdd) i(v.xmix.vip) i(v.xmix.vin)
.control
* tstep 2 ns: the grid that linearize uses below
tran 2n 11u 0 2n
let vdo = v(outp) - v(outn)
let t1 = 1e-6
let trel = 5e-6
* done, from the logic's output (0/vdd); the figures of the trim are read
* only if done rose after the release
let vdone = v(done)/(v(vdd) + 1e-6)
meas tran dmax max vdone from=5e-6 to=8e-6
let trimok = dmax gt 0.5
if trimok > 0
  meas tran tdone when vdone=0.5 rise=1 from=5e-6
  let done_us = (tdone - trel)*1e6
  echo "done_us = $&done_us"
  let tres = tdone + 200n
  meas tran offset_v find vdo at=tres
  let offset_mv = 1000*offset_v
  echo "offset_mv = $&offset_mv"
  meas tran c5 find v(d5) at=tres
  meas tran c4 find v(d4) at=tres
  meas tran c3 find v(d3) at=tres
  meas tran c2 find v(d2) at=tres
  meas tran c1 find v(d1) at=tres
  meas tran c0 find v(d0) at=tres
  meas tran vddf find v(vdd) at=tres
  let code = 32*(c5 gt 0.5*vddf) + 16*(c4 gt 0.5*vddf) + 8*(c3 gt 0.5*vddf) + 4*(c2 gt 0.5*vddf) + 2*(c1 gt 0.5*vddf) + (c0 gt 0.5*vddf)
  echo "code = $&code"
  set offs = "$&offset_mv"
  set trimdone = 1
else
  echo "channel: done did not rise between the release and the tone; no done_us, no offset_mv"
  set offs = 1000
  set trimdone = 0
end
* uniform grid, 2 ns, over the whole run
set rawplot = $curplot
linearize v(outp) v(outn) v(inp) v(inn) i(vdd) v(vdd) i(v.xmix.vip) i(v.xmix.vin)
let dt = 2e-9
let t1 = 1e-6
let trel = 5e-6
let cm = 0.5*(v(outp)+v(outn))
let idd = -i(vdd)
let vd = v(outp)-v(outn)
let idf = 0.5*(i(v.xmix.vip)-i(v.xmix.vin))
* the tone window, 9 to 11 us: 1000 points, two whole periods
let i0 = floor(9e-6/dt + 0.5)
let i1 = i0 + 999
let ts = time[i0,i1]
let vs = vd[i0,i1]
let is = idf[i0,i1]
let w = 2*pi*1e6*(ts - ts[0])
let vc = 2*mean(vs*cos(w))
let vsn = 2*mean(vs*sin(w))
let ic = 2*mean(is*cos(w))
let isn = 2*mean(is*sin(w))
let v1 = sqrt(vc*vc + vsn*vsn)
let i1m = sqrt(ic*ic + isn*isn)
let vout_vpp = 2*v1
echo "vout_vpp = $&vout_vpp"
let ztdb = 20*log10(v1/i1m)
* ---- spurs, every bin on the grid but the tone's ------------------------
let vdc = mean(vs)
let w0 = 2*pi*0.5e6*(ts - ts[0])
let sp = 0
let k = 1
while k < 500
  if k = 2
    let k = k + 1
    continue
  end
  let a = 2*mean(vs*cos(k*w0))
  let b = 2*mean(vs*sin(k*w0))
  let m = sqrt(a*a + b*b)
  if m > sp
    let sp = m
  end
  let k = k + 1
end
let spur_dbc = 20*log10(sp/v1 + 1e-12)
echo "spur_dbc = $&spur_dbc"

* ---- remainder on the raw time points ----------------------------------
* The grid's fit of the tone is evaluated at the simulator's own time
* points, so nothing is interpolated or folded there.
set linplot = $curplot
setplot $rawplot
let traw = time
let window = (traw ge 9e-6)*(traw le 11e-6)
let phase = 2*pi*1e6*(traw - 9e-6)
let fit = {$linplot}.vdc + {$linplot}.vc*cos(phase) + {$linplot}.vsn*sin(phase)
let rest = abs(v(outp) - v(outn) - fit)*window
let restmax = vecmax(rest)
setplot $linplot
let rest_dbc = 20*log10({$rawplot}.restmax/v1 + 1e-12)
echo "rest_dbc = $&rest_dbc"

* power over the tone window
let ids = idd[i0,i1]
let vddv = v(vdd)
let vdds = vddv[i0,i1]
let p_mw = 1000*mean(ids*vdds)
if $trimdone = 1
  echo "p_mw = $&p_mw"
else
  echo "channel: no trim, so no power of the channel after trim"
end
* start-up: final values over the tone window, judged from 1 us to the release
let cmf = mean(cm[i0,i1])
let iddf = mean(ids)
let j0 = floor(t1/dt + 0.5)
let j1 = floor(trel/dt + 0.5) - 1
let cmw = cm[j0,j1]
let iddw = idd[j0,j1]
let tw = time[j0,j1]
let bad = (abs(cmw - cmf) gt 0.02*abs(cmf)) + (abs(iddw - iddf) gt 0.02*abs(iddf))
let badt = (bad gt 0)*(tw - t1)
let last = vecmax(badt)
let n = length(bad)
let vincm0 = 0.5*(v(inp)+v(inn))
let vin_cm = mean(vincm0[i0,i1])
echo "vin_cm = $&vin_cm"
if bad[n-1] > 0
  echo "channel: the output common mode or the supply current had not settled by the release; no start_us"
else
  let start_us = (last + dt)*1e6
  echo "start_us = $&start_us"
end
* ---- zt only for a trimmed, clean channel ------------------------------
* each test passes only on a number that meets it, so a NaN fails
let offa = abs($offs)
let ok = (offa le 20)*(spur_dbc le -40)*(rest_dbc le -40)
if offa gt 20
  echo "channel: no trim, or an offset after trim above 20 mV; no zt_dbohm"
end
if (spur_dbc gt -40) + (rest_dbc gt -40)
  echo "channel: a spur or a remainder above -40 dBc beside the tone; no zt_dbohm"
end
if ok > 0
  let zt_dbohm = ztdb
  echo "zt_dbohm = $&zt_dbohm"
end
.endc
.end
