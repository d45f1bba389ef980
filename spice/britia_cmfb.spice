* ----------------------------------------------------------------------------
* britia_cmfb.spice: global common-mode feedback of the OTA outputs
* ----------------------------------------------------------------------------
* Two rppd resistors sense the outputs' average, a source-degenerated NMOS
* pair with a PMOS mirror load compares it with vcm, and cmc drives the gates
* of the OTA's PMOS cmc devices. A higher output average raises cmc and turns
* the pull-ups down. With two half-tails and the degeneration between them, a
* tail or mirror current mismatch dI reaches the input as about R dI / 2, so
* the tails and the mirror are sized for matching. Above about 0.5 MHz the
* OTA's feedforward paths, AC-coupled to the inputs, also hold the output
* common mode, so the loop is given little gain of its own and no large pole
* at cmc. At start-up, with the outputs at 0 V, the sense device is off, the
* mirror gives nothing and the vcm device pulls cmc down, so the cmc pull-ups
* turn fully on.
*
* The loop broken at cmc, and the output common mode's error against vcm at
* the end of railstart's starts (nominal devices), with the OTA's extracted
* core, from `make corners` of 2026-12-20 (runs/cmloop.md, runs/railstart.md):
*              phase margin  crossover  output CM error
*              deg           MHz        mV
*   typ        63.3          4.6        2.9
*   slow_cold  61.1          4.7        0.5
*   slow_hot   63.4          4.2        4.1
*   fast_cold  63.7          5.1        1.9
* Over the 13 crossings (`make crossed`, runs/crossed/cmloop.md) the margin is
* 61.3 to 66.2 deg, the least at ss_cold_hv_bcs.
.subckt britia_cmfb vdd vss outp outn vcm cmc ibc

* ---- tails and degeneration ------------------------------------------------
XMB   ibc  ibc  vss  vss  sg13_lv_nmos  w=8u    l=4u    ng=2
*   10 uA diode on ibc, the tails' length so the 1:2 copy holds
XMT1  ct1  ibc  vss  vss  sg13_lv_nmos  w=16u   l=4u    ng=4
XMT2  ct2  ibc  vss  vss  sg13_lv_nmos  w=16u   l=4u    ng=4
*   two 20 uA half-tails, 4u fingers like the diode; long and large (WL
*   64 um2, Vov near 0.2 V) because their mismatch reaches the input through
*   the degeneration (design notes, output CM error with mismatch)
XRDG  ct1  ct2  vss       rppd          w=0.5u  l=130u  b=0
*   68 kOhm degeneration: sets the loop gain so the CM loop crosses where the
*   OTA's own CM impedance has fallen (design notes, CM loop margin)

* ---- sense and compare -----------------------------------------------------
XRSP  outp avg  vss       rppd          w=0.5u  l=192u  b=0
XRSN  outn avg  vss       rppd          w=0.5u  l=192u  b=0
*   100 kOhm sense resistors: 50 x Rf, they take 1 % of the output current
XMA   da   avg  ct1  vss  sg13_lv_nmos  w=10u   l=0.5u  ng=1
XMB2  cmc  vcm  ct2  vss  sg13_lv_nmos  w=10u   l=0.5u  ng=1
*   sense pair, separate instances (matching sets the output CM error);
*   NMOS because vcm is 0.68 to 0.76 V (a PMOS would need 0.53 V above it)
XMPA  da   da   vdd  vdd  sg13_lv_pmos  w=16u   l=2u    ng=2
XMPB  cmc  da   vdd  vdd  sg13_lv_pmos  w=16u   l=2u    ng=2
*   mirror load: cmc can swing from near the tail to near vdd (start-up
*   range); WL 32 um2 for matching, since its mismatch too reaches the input
*   through the degeneration
XCC   cmc  vdd                 cap_cmim      w=10u   l=10u
*   0.15 pF to vdd: holds cmc to the pull-ups' source against supply steps
.ends britia_cmfb
