* noise: input-referred differential noise current of the channel at 5 MHz
* ----------------------------------------------------------------------------
* noise.sp: input-referred noise current at 5 MHz
* ----------------------------------------------------------------------------
* The whole channel (britia_ana) with its source (tb_mixer, noiseless source
* resistors), the next stage's 0.5 pF per side and the comparator idle.
* .noise of v(outp,outn) at 5 MHz, divided by the transimpedance from a
* differential current into the summing nodes (an AC run: |v(outp,outn)| over
* half the difference of the two summing-node currents), at DAC codes 0, 32
* and 63 (design review DR-8: at the extreme codes the DAC's bias-line noise
* lands all on one side). Figures: in_pa, the worst of the three in pA/rtHz;
* in_pa_c0, in_pa_c32, in_pa_c63; zt_dbohm at 5 MHz (code 32); vin_cm.
* Default solver (KLU breaks .noise).
.include benches/tb_lib.spice
.include spice/britia_ana.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Vsigp sigp mixcm dc 0 ac 0.5
Vsign sign mixcm dc 0 ac -0.5
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_held}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
.control
op
let vh0 = v(vdd)
set vh = "$&vh0"
set worst = 0
foreach code 0 32 63
  let c = $code
  let b5 = $vh*floor(c/32)
  let b4 = $vh*(floor(c/16) - 2*floor(c/32))
  let b3 = $vh*(floor(c/8) - 2*floor(c/16))
  let b2 = $vh*(floor(c/4) - 2*floor(c/8))
  let b1 = $vh*(floor(c/2) - 2*floor(c/4))
  let b0 = $vh*(c - 2*floor(c/2))
  alter vd5 dc = $&b5
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  op
  if $code = 32
    let vincm = 0.5*(v(inp)+v(inn))
    echo "vin_cm = $&vincm"
  end
  ac lin 1 5e6 5e6
  let iin = 0.5*(i(v.xmix.vip)-i(v.xmix.vin))
  let zt = mag(v(outp)-v(outn))/mag(iin)
  set ztv = "$&zt"
  if $code = 32
    let ztdb = 20*log10(zt)
    echo "zt_dbohm = $&ztdb"
  end
  noise v(outp,outn) vsigp lin 1 5e6 5e6
  let inpa = 1e12*onoise_spectrum/$ztv
  echo "in_pa_c$code = $&inpa"
  let w = $worst
  if inpa > w
    set worst = "$&inpa"
  end
end
echo "in_pa = $worst"
.endc
.end
