* trim: the power-up offset trim, three times in one run (design review DR-6)
* ----------------------------------------------------------------------------
* trim.sp: power-up offset trim, three times a run
* ----------------------------------------------------------------------------
* britia_ana (all five blocks as transistors) with its source (tb_mixer, no
* signal), the next stage's 0.5 pF per side, and the SAR trim logic through
* d_cosim and Verilator on a 10 MHz bench clock, from the operating point
* with rst_n low. The bridges hold code 000000 at the operating point, and the
* reset code 100000 is in place by 53 ns; pre_mv is read at 0.28 us, when
* the output drifts by about 0.1 mV a microsecond. Each mismatch sample is
* trimmed three times: as drawn; with +40 mV planted at the output (a bench
* DC current of 20 uA drawn from inp); with -40 mV planted (20 uA drawn from
* inn). Reset is held 0.2 us before each release while the planted current
* steps. Each trim has 2.8 us from its release: the 2.5 us that the row
* trim_time allows, the 0.2 us after done where the residual is read, and a
* spare clock period. Each release falls 50 ns before a rising clock edge.
*   release 1 at 0.3 us, reset 2 at 3.1 us, release 2 at 3.3 us,
*   reset 3 at 6.1 us, release 3 at 6.3 us, end at 9.1 us
* Figures:
*   pre_mv     v(outp) - v(outn) before the first release (offset before trim)
*   vin_cm     the summing nodes' common mode before the first release (DR-4)
*   pre_in_mv  pre_mv / (1 + Rf/Rs), with this run's own Rf (a copy of the
*              channel's rppd at the same corner) and Rs = 1 kOhm (DR-10)
*   resid_mv   the worst magnitude of v(outp) - v(outn) 200 ns after done,
*              over the three trims
*   done_us    the worst time from a release until done rose
*   resid1_mv, resid2_mv, resid3_mv, done1_us, done2_us, done3_us, code (the
*              first trim's code)
* resid_mv and done_us are printed only if done was low at the end of each
* reset and rose after all three releases (second design review, case 3: a
* trim that never finishes must fail both rows, not drop out of the worst case).
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.include benches/tb_sar.spice
.model sar_cosim d_cosim(simulation="$ROOT/build/britia_sar_cosim.so")
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vclk clk_a 0 pulse(0 1 50n 1n 1n 49n 100n)
Vrst rstn_a 0 pwl(0 0 0.3u 0 0.301u 1 3.1u 1 3.101u 0 3.3u 0 3.301u 1 6.1u 1 6.101u 0 6.3u 0 6.301u 1)
Iplp inp 0 pwl(0 0 3.1u 0 3.11u 20u 6.1u 20u 6.11u 0)
Ipln inn 0 pwl(0 0 6.1u 0 6.11u 20u)
Xsar clk_a rstn_a q d5 d4 d3 d2 d1 d0 clkc done vdd tb_sar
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
* this run's Rf: a copy of the channel's rppd, 1 V across it
Vrf rfa 0 1
XRfc rfa 0 0 rppd w=2u l=15.2u b=0
.save v(outp) v(outn) v(inp) v(inn) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vrf) v(rstn_a)
.control
* Largest step 10 ns. Every decision falls on a clock, strobe or code edge,
* where the step starts again below 0.1 ns, and between edges the
* truncation error sets it; a 2 ns cap only added points where nothing moved.
tran 0.5n 9.1u 0 10n
let vdo = v(outp) - v(outn)
meas tran rfi find i(vrf) at=0.1u
let rf = 1/abs(rfi)
meas tran pre_v find vdo at=0.28u
let pre_mv = 1000*pre_v
let pre_in_mv = pre_mv/(1 + rf/1000)
echo "pre_mv = $&pre_mv"
echo "pre_in_mv = $&pre_in_mv"
let vcmin = 0.5*(v(inp) + v(inn))
meas tran vin_cm find vcmin at=0.28u
let vdone = v(done)/v(vdd)
* done at the end of each reset, and whether it rose after each release
meas tran dlow1 find vdone at=0.29u
meas tran dlow2 find vdone at=3.29u
meas tran dlow3 find vdone at=6.29u
meas tran dhi1 max vdone from=0.3u to=3.1u
meas tran dhi2 max vdone from=3.3u to=6.1u
meas tran dhi3 max vdone from=6.3u to=9.1u
let ok = (dlow1 lt 0.5)*(dlow2 lt 0.5)*(dlow3 lt 0.5)*(dhi1 gt 0.5)*(dhi2 gt 0.5)*(dhi3 gt 0.5)
if ok > 0
  meas tran td1 when vdone=0.5 rise=1 from=0.3u
  meas tran td2 when vdone=0.5 rise=1 from=3.3u
  meas tran td3 when vdone=0.5 rise=1 from=6.3u
  let tr1 = td1 + 200n
  let tr2 = td2 + 200n
  let tr3 = td3 + 200n
  meas tran r1 find vdo at=tr1
  meas tran r2 find vdo at=tr2
  meas tran r3 find vdo at=tr3
  meas tran c5 find v(d5) at=tr1
  meas tran c4 find v(d4) at=tr1
  meas tran c3 find v(d3) at=tr1
  meas tran c2 find v(d2) at=tr1
  meas tran c1 find v(d1) at=tr1
  meas tran c0 find v(d0) at=tr1
  meas tran vh find v(vdd) at=tr1
  let code = 32*(c5 gt 0.5*vh) + 16*(c4 gt 0.5*vh) + 8*(c3 gt 0.5*vh) + 4*(c2 gt 0.5*vh) + 2*(c1 gt 0.5*vh) + (c0 gt 0.5*vh)
  let resid1_mv = 1000*r1
  let resid2_mv = 1000*r2
  let resid3_mv = 1000*r3
  let done1_us = (td1 - 0.3u)*1e6
  let done2_us = (td2 - 3.3u)*1e6
  let done3_us = (td3 - 6.3u)*1e6
  let rm = abs(resid1_mv)
  if abs(resid2_mv) > rm
    let rm = abs(resid2_mv)
  end
  if abs(resid3_mv) > rm
    let rm = abs(resid3_mv)
  end
  let dm = done1_us
  if done2_us > dm
    let dm = done2_us
  end
  if done3_us > dm
    let dm = done3_us
  end
  let resid_mv = rm
  let done_us = dm
  echo "code = $&code"
  echo "resid1_mv = $&resid1_mv"
  echo "resid2_mv = $&resid2_mv"
  echo "resid3_mv = $&resid3_mv"
  echo "done1_us = $&done1_us"
  echo "done2_us = $&done2_us"
  echo "done3_us = $&done3_us"
  echo "resid_mv = $&resid_mv"
  echo "done_us = $&done_us"
else
  echo "trim: done was high during a reset or never rose after a release; no resid_mv, no done_us"
end

* columns for the datasheet's curve
let dac = 32*(v(d5) gt 0.5*v(vdd)) + 16*(v(d4) gt 0.5*v(vdd)) + 8*(v(d3) gt 0.5*v(vdd)) + 4*(v(d2) gt 0.5*v(vdd)) + 2*(v(d1) gt 0.5*v(vdd)) + (v(d0) gt 0.5*v(vdd))
set wr_singlescale
set wr_vecnames
let rstn = v(rstn_a)
wrdata trim.txt vdo dac vdone rstn
.endc
.end
