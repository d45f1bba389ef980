* cmfb_alone: input-referred offset of the drawn CMFB, from its own bias
* ----------------------------------------------------------------------------
* cmfb_alone.sp: britia_cmfb's output common mode at the channel's cmc
* ----------------------------------------------------------------------------
* britia_cmfb as signoff simulates it from its extracted layout, fed by
* britia_bias (schematic) from the bench's 10 uA reference: ibc and vcm come
* from the bias cell as in the channel. One stiff source drives outp and
* outn together through 0 V ammeters. cmc carries the gates of the OTA's two
* cmc devices (britia_ota's XMCP and XMCN, 60u/0.5u), their drains on the
* held outputs. The bias's other outputs sink into one node held at 0.5 V,
* inside their 0.25 to 0.65 V range, so that their branches conduct as they
* do in the channel. cmc_op, the channel's cmc at the corner's operating
* point (runs/headroom.md), comes with the configuration's corner.
.include spice/britia_bias.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm britia_bias
Vbo bo 0 0.5
Vb1 ib1 bo 0
Vb2 ib2 bo 0
Vbf ibff bo 0
Vbd ibd bo 0

Xcmfb vdd 0 outp outn vcm cmc ibc britia_cmfb
Vcmo cmo 0 {0.6*vdd}
Vop cmo outp 0
Von cmo outn 0

* ---- cmc load: the OTA's cmc devices -----------------------------------------
XMCP outp cmc vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMCN outn cmc vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6

* the channel's cmc at this corner, as a level to compare with
Vref cref 0 {cmc_op}

.control
op
let vh0 = v(vdd)
set vh = "$&vh0"

* ---- output common mode swept, 0.5 mV steps over +-0.2 V of 0.6 vdd ----------
let lo = 0.6*$vh - 0.2
let hi = 0.6*$vh + 0.2
set lo = "$&lo"
set hi = "$&hi"
dc vcmo $lo $hi 0.5m
* offset: output common mode at which cmc reaches cmc_op, less vcm
meas dc vout_at when v(cmc)=v(cref)
meas dc vcm_at find v(vcm) when v(cmc)=v(cref)
let offset_mv = 1000*(vout_at - vcm_at)
print offset_mv

* ---- gain from the output common mode to cmc, 1 mV either side -------------
let va = vout_at - 1m
let vb = vout_at + 1m
set va = "$&va"
set vb = "$&vb"
alter vcmo dc = $va
op
let cmc_a = v(cmc)
set cmc_a = "$&cmc_a"
alter vcmo dc = $vb
op
let cmc_gain = (v(cmc) - $cmc_a)/2m
print cmc_gain
.endc
.end
