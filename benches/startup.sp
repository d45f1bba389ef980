* startup: the channel's power-up with a larger common-mode path in its source
* ----------------------------------------------------------------------------
* startup.sp: power-up settling at a scaled source Ccm
* ----------------------------------------------------------------------------
* The channel bench's power-up alone: britia_ana with its source, the next
* stage's 0.5 pF per side, the supply and the 10 uA reference ramped from 0
* over 1 us, and the reset code 100000 with clkc low held for the whole run,
* as the logic holds them while rst_n is low. The source's Ccm is ccm_scale
* times the transients' value, so a start that leans on the mixer's own
* common-mode path is seen.
* Figures: start_us, judged as the channel bench judges it (from the end of
* the ramp to 5 us, where the channel releases its reset) against final
* values that are the means over 8 to 9 us; nothing if not settled by 5 us.
* vin_cm at the end of the run.
.include benches/tb_lib.spice
.include spice/britia_ana.spice
.param tr=1u ccm_scale=1
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Iref vdd iref pwl(0 0 {tr} 10u)
Vd5 d5 0 pwl(0 0 {tr} {vdd})
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclkc clkc 0 0
Vsigp sigp mixcm 0
Vsign sign mixcm 0
Xmix inp inn sigp sign mixcm tb_mixer ccm={ccm_scale*ccm_mixer}
Xana vdd 0 iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0 britia_ana
CLp outp 0 0.5p
CLn outn 0 0.5p
* mode pins through the register's buffers: bw = 0, 1, 2 for 10, 20, 40 MHz
.param bw=0
Vctl1 ctl1 0 {bw > 1.5 ? vdd : 0}
Vctl0 ctl0 0 {(bw > 0.5 && bw < 1.5) ? vdd : 0}
Xreg ctl1 ctl0 bw1 bw0 vdd tb_modereg
.save v(outp) v(outn) v(inp) v(inn) i(vdd)
.control
tran 2n 9u 0 2n
linearize v(outp) v(outn) v(inp) v(inn) i(vdd)
let dt = 2e-9
let t1 = 1e-6
let trel = 5e-6
let cm = 0.5*(v(outp)+v(outn))
let idd = -i(vdd)

* final values, 8 to 9 us
let i0 = floor(8e-6/dt + 0.5)
let i1 = length(cm) - 1
let cmf = mean(cm[i0,i1])
let iddf = mean(idd[i0,i1])
let vincm0 = 0.5*(v(inp)+v(inn))
let vin_cm = mean(vincm0[i0,i1])
echo "vin_cm = $&vin_cm"

* settling, from the end of the ramp to the release time
let j0 = floor(t1/dt + 0.5)
let j1 = floor(trel/dt + 0.5) - 1
let cmw = cm[j0,j1]
let iddw = idd[j0,j1]
let tw = time[j0,j1]
let bad = (abs(cmw - cmf) gt 0.02*abs(cmf)) + (abs(iddw - iddf) gt 0.02*abs(iddf))
let badt = (bad gt 0)*(tw - t1)
let last = vecmax(badt)
let n = length(bad)
if bad[n-1] > 0
  echo "startup: the output common mode or the supply current had not settled by 5 us; no start_us"
else
  let start_us = (last + dt)*1e6
  echo "start_us = $&start_us"
end
.endc
.end
