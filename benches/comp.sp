* comp: the StrongARM decides 1 mV of either sign on the channel's outputs
* ----------------------------------------------------------------------------
* comp.sp: comparator decision and delay on the channel's outputs
* ----------------------------------------------------------------------------
* britia_ana at reset code with its source, so the comparator sees the OTA's
* outputs, their common mode and its own kickback into them. A bench current
* from inp to inn first nulls the channel's own output offset and then sets
* v(outp) - v(outn) to +1 mV or -1 mV, the sign alternating every strobe.
* clkc is a 10 MHz high phase every 200 ns with 1 ns edges, as the SAR
* strobes, and each input step leaves the loop 100 ns to settle (6 Rf Cf).
*   strobes at 150, 350, 550, 750, 950 ns with -, +, -, +, - 1 mV
* A decision is read 95 ns after its strobe, as the SAR reads q at the next
* clock edge. The delays, clkc at half vdd to q at half vdd, are printed only
* when all five decisions are right. q and qb carry 2 fF each, the logic's
* input.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 pulse(0 {vdd} 149.5n 1n 1n 49n 200n)
Ipl inp inn dc 0 pulse(0 0 250n 1n 1n 199n 400n)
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
Cq q 0 2f
Cqb qb 0 2f
.save v(outp) v(outn) v(inp) v(inn) v(q) v(qb) v(clkc) v(vdd)
.control

* ---- the channel's own offset and its transimpedance ---------------------
* vectors do not outlive their analysis, so the offset is carried in a variable
op
let vo0 = v(outp) - v(outn)
set offset = "$&vo0"
let vincm = 0.5*(v(inp) + v(inn))
echo "vin_cm = $&vincm"
alter ipl dc = 1e-6
op
let zt = (v(outp) - v(outn) - $offset)/1e-6
let ineg = (-1e-3 - $offset)/zt
let ipos = (1e-3 - $offset)/zt
alter ipl dc = $&ineg
alter @ipl[pulse] = [ $&ineg $&ipos 250n 1n 1n 199n 400n ]

* ---- five strobes --------------------------------------------------------
tran 0.1n 1.05u 0 0.5n
let vh = 0.5*v(vdd)
let vd = v(outp) - v(outn)
meas tran vneg find vd at=549n
meas tran vpos find vd at=749n
let vin_neg_mv = 1000*vneg
let vin_pos_mv = 1000*vpos
echo "vin_neg_mv = $&vin_neg_mv"
echo "vin_pos_mv = $&vin_pos_mv"
let qs = v(q) - vh
meas tran q1 find qs at=245n
meas tran q2 find qs at=445n
meas tran q3 find qs at=645n
meas tran q4 find qs at=845n
meas tran q5 find qs at=1045n
let comp_errors = (q1 ge 0) + (q2 le 0) + (q3 ge 0) + (q4 le 0) + (q5 ge 0)
echo "comp_errors = $&comp_errors"

* ---- delays, only for right decisions ------------------------------------
if comp_errors = 0
  meas tran tr2 when qs=0 rise=1 from=350n to=445n
  meas tran tf3 when qs=0 fall=1 from=550n to=645n
  meas tran tr4 when qs=0 rise=1 from=750n to=845n
  meas tran tf5 when qs=0 fall=1 from=950n to=1045n
  let delay_pos_ns = 1e9*(tr2 - 350e-9)
  let delay_neg_ns = 1e9*(tf3 - 550e-9)
  if tr4 - 750e-9 > tr2 - 350e-9
    let delay_pos_ns = 1e9*(tr4 - 750e-9)
  end
  if tf5 - 950e-9 > tf3 - 550e-9
    let delay_neg_ns = 1e9*(tf5 - 950e-9)
  end
  echo "delay_pos_ns = $&delay_pos_ns"
  echo "delay_neg_ns = $&delay_neg_ns"
  let comp_delay_ns = delay_pos_ns
  if delay_neg_ns > delay_pos_ns
    let comp_delay_ns = delay_neg_ns
  end
  echo "comp_delay_ns = $&comp_delay_ns"
else
  echo "comp: a wrong decision; no delay"
end
.endc
.end
