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
* The cell is drawn (layout/britia_cmfb.tcl), so it carries no wire
* estimates: the benches simulate its extraction. Every finger and segment
* below is one unit of the drawing.
.subckt britia_cmfb vdd vss outp outn vcm cmc ibc

* ---- tails and degeneration ------------------------------------------------
XMB   ibc  ibc  vss  vss  sg13_lv_nmos  w=8u    l=4u    ng=2
*   10 uA diode on ibc, the tails' length so the 1:2 copy holds
XMT1  ct1  ibc  vss  vss  sg13_lv_nmos  w=16u   l=4u    ng=4
XMT2  ct2  ibc  vss  vss  sg13_lv_nmos  w=16u   l=4u    ng=4
*   two 20 uA half-tails, 4u fingers like the diode; long and large (WL
*   64 um2, Vov near 0.2 V) because their mismatch reaches the input through
*   the degeneration (design notes, output CM error with mismatch)
XRDG_1  ct1    rdg_1  vss  rppd  w=0.5u  l=32.5u  b=0
XRDG_2  rdg_1  rdg_2  vss  rppd  w=0.5u  l=32.5u  b=0
XRDG_3  rdg_2  rdg_3  vss  rppd  w=0.5u  l=32.5u  b=0
XRDG_4  rdg_3  ct2    vss  rppd  w=0.5u  l=32.5u  b=0
*   68 kOhm degeneration: sets the loop gain so the CM loop crosses where the
*   OTA's own CM impedance has fallen (design notes, CM loop margin). Four
*   equal 32.5 um segments, two at each end of the sense segments' row.

* ---- sense and compare -----------------------------------------------------
XRSP_1  outp   rsp_1  vss  rppd  w=0.5u  l=32u    b=0
XRSP_2  rsp_1  rsp_2  vss  rppd  w=0.5u  l=32u    b=0
XRSP_3  rsp_2  rsp_3  vss  rppd  w=0.5u  l=32u    b=0
XRSP_4  rsp_3  rsp_4  vss  rppd  w=0.5u  l=32u    b=0
XRSP_5  rsp_4  rsp_5  vss  rppd  w=0.5u  l=32u    b=0
XRSP_6  rsp_5  avg    vss  rppd  w=0.5u  l=32u    b=0
XRSN_1  outn   rsn_1  vss  rppd  w=0.5u  l=32u    b=0
XRSN_2  rsn_1  rsn_2  vss  rppd  w=0.5u  l=32u    b=0
XRSN_3  rsn_2  rsn_3  vss  rppd  w=0.5u  l=32u    b=0
XRSN_4  rsn_3  rsn_4  vss  rppd  w=0.5u  l=32u    b=0
XRSN_5  rsn_4  rsn_5  vss  rppd  w=0.5u  l=32u    b=0
XRSN_6  rsn_5  avg    vss  rppd  w=0.5u  l=32u    b=0
*   100 kOhm sense resistors: 50 x Rf, they take 1 % of the output current.
*   Each is six equal 32 um segments in series, interleaved ABBA with the
*   other's in one row so that a gradient along the row cancels.
XMA   da   avg  ct1  vss  sg13_lv_nmos  w=10u   l=0.5u  ng=2
XMB2  cmc  vcm  ct2  vss  sg13_lv_nmos  w=10u   l=0.5u  ng=2
*   sense pair, separate instances (matching sets the output CM error);
*   NMOS because vcm is 0.68 to 0.76 V (a PMOS would need 0.53 V above it).
*   Two fingers each for one ABBA row.
XMPA  da   da   vdd  vdd  sg13_lv_pmos  w=24u   l=0.75u ng=4
XMPB  cmc  da   vdd  vdd  sg13_lv_pmos  w=24u   l=0.75u ng=4
*   mirror load: cmc can swing from near the tail to near vdd (start-up
*   range). The diode's Vsg sets XMA's drain, so it is kept low (l = 0.75 um,
*   W/L 32); a 16u/2u mirror left XMA 10 mV into triode at fs, 1.14 V, 85 C.
*   The gate area at da is kept small too (WL 18 um2, for matching no less):
*   a slower mirror let the output common mode ring on a fast supply ramp
*   once the source's common mode was free (design notes). Four 6 um
*   fingers each, ABBA ABBA about one centre.
XCC   cmc  vdd                 cap_cmim      w=10u   l=10u
*   0.15 pF to vdd: holds cmc to the pull-ups' source against supply steps
.ends britia_cmfb
