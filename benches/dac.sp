* dac: britia_dac's unit current, ratio and headroom in the channel
* ----------------------------------------------------------------------------
* dac.sp: offset DAC unit current, ratio and headroom
* ----------------------------------------------------------------------------
* britia_ana at DC with its source and the comparator idle, the code forced
* to 0, 32 and 63. The units of one bit share their drain, so one unit a bit
* stands for its group. The off switch of a pair carries no current and is
* not judged. The ratio is the units' mean current against the 13-unit
* diode's, both read at the same code.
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
set unit = 1
set switch = 1
set ratio = 0
set replica = 1
set drain = 0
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

* ---- unit current and ratio ----------------------------------------------
  let isw = 0
  foreach k 5 4 3 2 1 0
    let isw = isw + abs(@n.xana.xdac.xsp{$k}.nsg13_lv_nmos[ids]) + abs(@n.xana.xdac.xsn{$k}.nsg13_lv_nmos[ids])
  end
  let iu = isw/63
  let idiode = abs(@n.xana.xdac.xmsd.nsg13_lv_nmos[ids])/13
  let err = 100*(iu/idiode - 1)
  if abs(err) > abs($ratio)
    set ratio = "$&err"
  end
  if c = 32
    let iu_ua = 1e6*iu
    echo "iu_ua = $&iu_ua"
    let ibd_ua = 13e6*idiode
    echo "ibd_ua = $&ibd_ua"
    let vincm = 0.5*(v(inp)+v(inn))
    echo "vin_cm = $&vincm"
    let vhi = v(xana.xdac.vhi)
    echo "vhi = $&vhi"
  end

* ---- unit and on-switch headroom -----------------------------------------
  foreach k 5 4 3 2 1 0
    let mu = abs(@n.xana.xdac.xu{$k}_0.nsg13_lv_nmos[vds]) - abs(@n.xana.xdac.xu{$k}_0.nsg13_lv_nmos[vdss])
    if mu < $unit
      set unit = "$&mu"
    end
    let mp = abs(@n.xana.xdac.xsp{$k}.nsg13_lv_nmos[vds]) - abs(@n.xana.xdac.xsp{$k}.nsg13_lv_nmos[vdss])
    let mn = abs(@n.xana.xdac.xsn{$k}.nsg13_lv_nmos[vds]) - abs(@n.xana.xdac.xsn{$k}.nsg13_lv_nmos[vdss])
    let bit = floor(c/2^$k) - 2*floor(c/2^($k+1))
    let ms = bit*mn + (1 - bit)*mp
    if ms < $switch
      set switch = "$&ms"
    end
  end

* ---- the diode's drain replica -------------------------------------------
  let rep = abs(@n.xana.xdac.xmsd.nsg13_lv_nmos[vds]) - abs(@n.xana.xdac.xmsd.nsg13_lv_nmos[vdss])
  if rep < $replica
    set replica = "$&rep"
  end
  let dy = v(xana.xdac.yd) - v(xana.xdac.s5)
  if abs(dy) > abs($drain)
    set drain = "$&dy"
  end
end

* ---- figures, worst of the three codes -----------------------------------
let dac_ratio_pct = $ratio
echo "dac_ratio_pct = $&dac_ratio_pct"
let unit_margin_mv = 1000*$unit
echo "unit_margin_mv = $&unit_margin_mv"
let switch_margin_mv = 1000*$switch
echo "switch_margin_mv = $&switch_margin_mv"
let dac_margin_mv = unit_margin_mv
if switch_margin_mv < unit_margin_mv
  let dac_margin_mv = switch_margin_mv
end
echo "dac_margin_mv = $&dac_margin_mv"
let replica_margin_mv = 1000*$replica
echo "replica_margin_mv = $&replica_margin_mv"
let yd_mv = 1000*$drain
echo "yd_mv = $&yd_mv"
.endc
.end
