* span: reach of the offset DAC at the channel's differential output
* ----------------------------------------------------------------------------
* span.sp: offset DAC reach at the output
* ----------------------------------------------------------------------------
* The whole channel (britia_ana) at DC with its source (tb_mixer, signal off),
* the comparator idle, and the DAC code forced to 0, 31, 32 and 63. The
* specification's row dac_span: the smaller of the two reaches from the
* mid-point of codes 31 and 32 to codes 0 and 63 (design review DR-3).
* Figures: span_mv, vout_c0_mv, vout_c31_mv, vout_c32_mv, vout_c63_mv, vin_cm
* (at code 32), lsb_mv (mean step, 63 steps from code 0 to 63).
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
Vsigp sigp mixcm 0
Vsign sign mixcm 0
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
foreach code 0 31 32 63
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
  let vo = 1000*(v(outp)-v(outn))
  set vo_c$code = "$&vo"
  echo "vout_c{$code}_mv = $&vo"
  if c = 32
    let vincm = 0.5*(v(inp)+v(inn))
    echo "vin_cm = $&vincm"
  end
end
let mid = 0.5*($vo_c31 + $vo_c32)
let up = $vo_c0 - mid
let dn = mid - $vo_c63
let span = up
if dn < up
  let span = dn
end
let lsb = ($vo_c0 - $vo_c63)/63
echo "span_mv = $&span"
echo "lsb_mv = $&lsb"
.endc
.end
