* modes: the trimmed channel stepped through its bandwidth modes
* ----------------------------------------------------------------------------
* modes.sp: trimmed channel stepped 10, 40, 20, 10 MHz
* ----------------------------------------------------------------------------
* britia_ana with its source (tb_mixer, no signal), the next stage's 0.5 pF
* per side and the SAR trim logic through d_cosim, from the operating point
* with rst_n low, in the 10 MHz mode. The trim runs from the release at
* 0.4 us; the channel then receives with clkc low while the mode register
* steps the pins with 1 ns edges:
*   2.4 us  10 to 40 MHz  (bw1 bw0 0 0 to 1 0)
*   4.0 us  40 to 20 MHz  (1 0 to 0 1)
*   5.6 us  20 to 10 MHz  (0 1 to 0 0), end at 7.2 us
* Each mode's final level is the mean of v(outp) - v(outn) over the last
* 0.2 us of its window.
* Figures:
*   done_us          time from the release until done rose
*   settle1_us ...   time from each step until v(outp) - v(outn) stays
*                    within 2 mV of the window's final level
*   off10_mv, off40_mv, off20_mv, off10b_mv  each window's final level
*   kick_mv          the largest excursion from the final level after a step
*   mode_settle_us   the worst of the three settling times
*   mode_offset_mv   the largest magnitude of the four final levels
* Nothing is printed unless done rose by 1.8 us and stayed high with clkc
* low, and the last two figures only if every window settled before its
* last 0.2 us (1.8 to 2.4 us in the 10 MHz mode after the trim counts as a
* window).
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.include benches/tb_sar.spice
.model sar_cosim d_cosim(simulation="$ROOT/build/britia_sar_cosim.so")
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk_a 0 pulse(0 1 50n 1n 1n 49n 100n)
Vrst rstn_a 0 pwl(0 0 0.4u 0 0.401u 1)
Xsar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd tb_sar
Vsigp sigp mixcm 0
Vsign sign mixcm 0
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_mixer}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p

* ---- mode register -----------------------------------------------------------
Vctl1 ctl1 0 pwl(0 0 2.4u 0 2.401u {vdd} 4.0u {vdd} 4.001u 0)
Vctl0 ctl0 0 pwl(0 0 4.0u 0 4.001u {vdd} 5.6u {vdd} 5.601u 0)
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg

.save v(outp) v(outn) v(done) v(vdd) v(clkc)
.control
tran 0.5n 7.2u 0 2n
let vdone = v(done)/v(vdd)

* ---- trim --------------------------------------------------------------------
meas tran dlow find vdone at=0.39u
meas tran dmin min vdone from=1.8u to=7.2u
meas tran cmax max v(clkc) from=1.8u to=7.2u
let trimok = (dlow lt 0.5)*(dmin gt 0.5)*(cmax lt 0.1)
if trimok > 0
  meas tran tdone when vdone=0.5 rise=1 from=0.4u
  let done_us = (tdone - 0.4u)*1e6
  echo "done_us = $&done_us"
  set trimdone = 1
else
  echo "modes: done had not risen by 1.8 us or fell again, or clkc moved; no figures"
  set trimdone = 0
end

* ---- windows -----------------------------------------------------------------
* The settling time is the last time in the window that the output is
* 2 mV or more from the final level. An output still off in the last
* 0.2 us has not settled.
linearize v(outp) v(outn)
let dt = time[1] - time[0]
let vd = v(outp) - v(outn)
compose starts values 1.8e-6 2.4e-6 4.0e-6 5.6e-6
compose ends values 2.4e-6 4.0e-6 5.6e-6 7.2e-6
let level = vector(4)
let lastoff = vector(4)
let kick = vector(4)
let settled = 1
let k = 0
while k < 4
  let t0 = starts[k]
  let t1 = ends[k]
  let i0 = floor(t0/dt + 0.5)
  let i1 = floor(t1/dt + 0.5) - 1
  let j0 = floor((t1 - 0.2e-6)/dt + 0.5)
  let final = mean(vd[j0,i1])
  let off = abs(vd[i0,i1] - final) ge 2e-3
  let tw = time[i0,i1]
  let last = vecmax(off*(tw - t0))
  if last ge (t1 - t0 - 0.2e-6 - dt)
    let settled = 0
  end
  let level[k] = 1000*final
  let kick[k] = 1000*vecmax(abs(vd[i0,i1] - final))
  let lastoff[k] = (last + dt)*1e6
  let k = k + 1
end
if $trimdone > 0
  let off10_mv = level[0]
  let off40_mv = level[1]
  let off20_mv = level[2]
  let off10b_mv = level[3]
  let settle1_us = lastoff[1]
  let settle2_us = lastoff[2]
  let settle3_us = lastoff[3]
  let kick_mv = max(max(kick[1], kick[2]), kick[3])
  echo "off10_mv = $&off10_mv"
  echo "off40_mv = $&off40_mv"
  echo "off20_mv = $&off20_mv"
  echo "off10b_mv = $&off10b_mv"
  echo "settle1_us = $&settle1_us"
  echo "settle2_us = $&settle2_us"
  echo "settle3_us = $&settle3_us"
  echo "kick_mv = $&kick_mv"
end
let ok = $trimdone*settled
if ok > 0
  let mode_settle_us = max(max(settle1_us, settle2_us), settle3_us)
  let mode_offset_mv = vecmax(abs(level))
  echo "mode_settle_us = $&mode_settle_us"
  echo "mode_offset_mv = $&mode_offset_mv"
else
  echo "modes: no trim, or a window still off in its last 0.2 us; no mode_settle_us, no mode_offset_mv"
end
.endc
.end
