* ota_alone: open-loop gain of the OTA core alone at 10 MHz
* ----------------------------------------------------------------------------
* ota_alone.sp: OTA core with bench bias and CM stand-in
* ----------------------------------------------------------------------------
* The OTA alone, as signoff simulates it from its extracted layout. Bench
* current sources feed the bias pins at britia_bias's currents, and draw the
* DAC's common-mode current at reset code from the summing nodes (31 and 32
* units of 0.77 uA), so vin_cm sits where it sits in the channel. An ideal
* stand-in for britia_cmfb holds the outputs' mean at vcm = 0.6 vdd. Loads
* as in ota_ol: Rf || Cf to an AC ground gp/gn (1 F, with a 1 GH choke back
* to the summing node for DC) and 0.5 pF per side.
* Figures: gain_db at 10 MHz, dc_gain_db at 1 kHz, ugf_mhz, vin_cm. None is
* printed when the outputs' mean misses vcm by more than 20 mV.
Vdd vdd 0 {vdd}
Xota vdd 0 inp inn outp outn cmc ib1 ib2 ibff britia_ota

* ---- bias and DAC stand-ins
Iib1  vdd ib1  24u
Iib2  vdd ib2  20u
Iibff vdd ibff 10u
Idacp inp 0 23.9u
Idacn inn 0 24.6u

* ---- CMFB stand-in: a higher output mean raises cmc, kept within the rails
Vcm vcm 0 {0.6*vdd}
Bcm cmc 0 V = {vdd}*(0.5 + 0.5*tanh(40*(0.5*(v(outp)+v(outn)) - v(vcm))))
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(inp)={0.6*vdd-0.05} v(inn)={0.6*vdd-0.05}

* ---- feedback network and load
XRfp gp outp 0 rppd w=2u l=15.2u b=0
XRfn gn outn 0 rppd w=2u l=15.2u b=0
XCfp outp gp cap_cmim w=73u l=73u
XCfn outn gn cap_cmim w=73u l=73u
Cgp gp 0 1
Cgn gn 0 1
Lgp gp inp 1G
Lgn gn inn 1G
CLp outp 0 0.5p
CLn outn 0 0.5p

* ---- differential drive
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Cinp sp inp 1
Cinn sn inn 1

.control
op
let vincm = 0.5*(v(inp)+v(inn))
let cmerr = abs(0.5*(v(outp)+v(outn)) - v(vcm))
echo "vin_cm = $&vincm"
if cmerr < 0.02
  ac dec 40 1e3 1e10
  let adb = vdb(outp,outn) - vdb(inp,inn)
  meas ac gain_db find adb at=10e6
  meas ac dc_gain_db find adb at=1e3
  meas ac ugf when adb=0 fall=1
  let ugf_mhz = ugf/1e6
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "ota_alone: outputs' mean $&cmerr V off vcm, no figure"
end
.endc
.end
