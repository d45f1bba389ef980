* modes: the trimmed channel receiving a tone through its bandwidth modes
* ----------------------------------------------------------------------------
* modes.sp: trimmed channel stepped 10, 40, 20, 10 MHz with a tone
* ----------------------------------------------------------------------------
* britia_ana with its source (tb_mixer), the next stage's 0.5 pF per side and
* the SAR trim logic through d_cosim, from the operating point with rst_n low,
* in the 10 MHz mode. The trim runs with no signal from the release at
* 0.4 us. From 2 us the channel receives a 1 MHz tone of 600 mVpp
* differential output while the mode register steps the pins with 1 ns edges:
*   4.25 us   10 to 40 MHz  (bw1 bw0 0 0 to 1 0)
*   7.25 us   40 to 20 MHz  (1 0 to 0 1)
*   10.25 us  20 to 10 MHz  (0 1 to 0 0), end at 13.25 us
* Each step falls on a peak of the tone, where a capacitor switched in takes
* the most charge. Each window after a step is three tone periods long.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.include benches/tb_sar.spice
.model sar_cosim d_cosim(simulation="$ROOT/build/britia_sar_cosim.so")
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk_a 0 pulse(0 1 50n 1n 1n 49n 100n)
Vrst rstn_a 0 pwl(0 0 0.4u 0 0.401u 1)
Xsar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd tb_sar
* the tone's amplitude is set in the control block
Vsigp sigp mixcm dc 0 ac 0.5 sin(0 0 1e6 2u)
Vsign sign mixcm dc 0 ac -0.5 sin(0 0 1e6 2u)
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_mixer}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p

* ---- mode register -----------------------------------------------------------
Vctl1 ctl1 0 pwl(0 0 4.25u 0 4.251u {vdd} 7.25u {vdd} 7.251u 0)
Vctl0 ctl0 0 pwl(0 0 7.25u 0 7.251u {vdd} 10.25u {vdd} 10.251u 0)
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg

.save v(outp) v(outn) v(done) v(vdd) v(clkc) v(bw1) v(bw0) v(sigp) v(sign)
.control

* ---- tone --------------------------------------------------------------------
* 150 mV peak differential output at 1 MHz, from the channel's own gain
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
let amp = 0.15/gain
let mamp = -amp
alter @vsigp[sin] = [ 0 $&amp 1e6 2e-6 ]
alter @vsign[sin] = [ 0 $&mamp 1e6 2e-6 ]

* tstep 1 ns: the grid of the record below. Largest step 5 ns: between
* tone periods the record then differs by 0.03 mV at most once settled (typ),
* far inside the 2 mV band, and each edge of the trim and the mode register
* starts the step again below 0.1 ns.
tran 1n 13.25u 0 5n
let vdone = v(done)/v(vdd)

* ---- trim --------------------------------------------------------------------
* done_us: time from the release until done rose. Nothing more is read
* unless done rose by 1.8 us and stayed high with clkc low.
meas tran dlow find vdone at=0.39u
meas tran dmin min vdone from=1.8u to=13.25u
meas tran cmax max v(clkc) from=1.8u to=13.25u
let trimok = (dlow lt 0.5)*(dmin gt 0.5)*(cmax lt 0.1)
if trimok > 0
  meas tran tdone when vdone=0.5 rise=1 from=0.4u
  let done_us = (tdone - 0.4u)*1e6
  echo "done_us = $&done_us"
else
  echo "modes: done had not risen by 1.8 us or fell again, or clkc moved; no record"
end

* ---- record for the windows --------------------------------------------------
* benches/settle.tcl reads it after the run. A mode step changes the tone's
* phase and gain at the output, so no fixed level can judge settling. Each
* window's last whole tone period is its reference, and every earlier point
* is compared with the point of the same phase there: a periodic steady
* state gives zero, a settling error does not. A window's settling time
* runs from its step to the last point at least 2 mV off, its offset is the
* mean over the reference period, and both are read only if the window's
* compared span ends with half a period in band (so up to 1.5 us).
if trimok > 0
  linearize v(outp) v(outn) v(bw1) v(bw0) v(vdd) v(sigp) v(sign)
  let vd = v(outp) - v(outn)
  let bw1 = v(bw1)/v(vdd)
  let bw0 = v(bw0)/v(vdd)
  let tone = v(sigp) - v(sign)
  set wr_singlescale
  set wr_vecnames
  wrdata modes.txt vd bw1 bw0 tone
end
.endc
.end
