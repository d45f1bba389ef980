* dac_alone: step at the major carry of the drawn DAC, from its own bias
* ----------------------------------------------------------------------------
* dac_alone.sp: britia_dac's carry step against its mean step
* ----------------------------------------------------------------------------
* britia_dac as signoff simulates it from its extracted layout, its diode fed
* by britia_bias (schematic) from the bench's 10 uA reference. Stiff sources
* hold both summing nodes at their level in the channel, vcm less the 49 mV
* that the reset code's 31.5 Iu a side drops across Rf (the channel's dac
* bench read 0.663 V at typ, make corners of 2026-12-20 20:29 UTC). The
* bias's other outputs sink into one node held at 0.5 V, inside their 0.25
* to 0.65 V range, so that their branches conduct as they do in the
* channel. The code comes from ideal 0 or vdd levels, as the trim logic's
* outputs are.
.include spice/britia_bias.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm britia_bias
Vbo bo 0 0.5
Vb1 ib1 bo 0
Vb2 ib2 bo 0
Vbf ibff bo 0
Vbc ibc bo 0

Xdac vdd 0 d5 d4 d3 d2 d1 d0 ioutp ioutn ibd britia_dac
Vsp ioutp 0 {0.6*vdd - 0.049}
Vsn ioutn 0 {0.6*vdd - 0.049}
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

.control
op
let vh0 = v(vdd)
set vh = "$&vh0"

* ---- differential current at codes 0, 31, 32 and 63 ------------------------
* A clear bit sinks from ioutp, so the current drawn from ioutp less that
* from ioutn falls by two units a code.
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
  let d = i(vsn) - i(vsp)
  let s = -i(vsp) - i(vsn)
  set diff$code = "$&d"
  set sum$code = "$&s"
end

* ---- carry step against the mean step --------------------------------------
let lsb = ($diff0 - $diff63)/63
let carry = $diff31 - $diff32
let dnl_carry_lsb = carry/lsb - 1
echo "dnl_carry_lsb = $&dnl_carry_lsb"
let lsb_na = 1e9*lsb
echo "lsb_na = $&lsb_na"
let carry_na = 1e9*carry
echo "carry_na = $&carry_na"
let iu_ua = 1e6*$sum32/63
echo "iu_ua = $&iu_ua"
.endc
.end
