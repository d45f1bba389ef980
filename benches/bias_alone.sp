* bias_alone: the drawn bias cell's copies against their reference
* ----------------------------------------------------------------------------
* bias_alone.sp: britia_bias's output currents and vcm against their ratios
* ----------------------------------------------------------------------------
* britia_bias as signoff simulates it from its extracted layout, fed by the
* channel's exact 10 uA reference. Stiff sources hold each output at its
* level in the channel, where it drives the diode of its consumer (an op of
* the channel's bias bench at typ with the drawn cell, 2026-12-21 06:11 UTC).
* The output cascodes keep the currents from following those levels, which
* move by tens of millivolts over the corners. vcm drives gates only, so it
* is left unloaded.
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref ib1 ib2 ibff ibc ibd vcm britia_bias

* ---- outputs at their channel levels ---------------------------------------
* ib1, ib2, ibff: the OTA's diodes; ibc: the CMFB's; ibd: the DAC's
Vib1  ib1  0 0.400
Vib2  ib2  0 0.387
Vibff ibff 0 0.405
Vibc  ibc  0 0.371
Vibd  ibd  0 0.505

.control
op

* ---- each output against its ratio to iref --------------------------------
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
let ibff_ua = 1e6*i(vibff)
let ibc_ua = 1e6*i(vibc)
let ibd_ua = 1e6*i(vibd)
let err1 = 100*abs(ib1_ua/24 - 1)
let err2 = 100*abs(ib2_ua/20 - 1)
let errff = 100*abs(ibff_ua/10 - 1)
let errc = 100*abs(ibc_ua/10 - 1)
let errd = 100*abs(ibd_ua/10 - 1)
let ib_err_pct = err1
if err2 > ib_err_pct
  let ib_err_pct = err2
end
if errff > ib_err_pct
  let ib_err_pct = errff
end
if errc > ib_err_pct
  let ib_err_pct = errc
end
if errd > ib_err_pct
  let ib_err_pct = errd
end
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibff_ua = $&ibff_ua"
echo "ibc_ua = $&ibc_ua"
echo "ibd_ua = $&ibd_ua"
echo "ib_err_pct = $&ib_err_pct"

* ---- vcm against 0.6 vdd ---------------------------------------------------
let vcm_ratio = v(vcm)/v(vdd)
let vcm_err_pct = 100*abs(vcm_ratio/0.6 - 1)
echo "vcm_ratio = $&vcm_ratio"
echo "vcm_err_pct = $&vcm_err_pct"
.endc
.end
