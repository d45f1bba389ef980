* passives: the feedback network's Rf and Cf as drawn in britia_ana, at the corner
* ----------------------------------------------------------------------------
* passives.sp: Rf and Cf as drawn, measured
* ----------------------------------------------------------------------------
* Prints rf_ohm (one side's rppd) and cf_pf (one side's cap_cmim at 1 MHz),
* and the pole they set. A design aid, run by 'signoff sim ... passives'.
V1 a 0 1
XR1 a 0 0 rppd w=2u l=15.2u b=0
V2 c 0 0 ac 1
XC1 c 0 cap_cmim w=73u l=73u
.control
op
let rf = 1/abs(i(v1))
set rfs = "$&rf"
ac lin 1 1e6 1e6
let cf = abs(i(v2))/(2*pi*1e6)
let rfo = $rfs
let cfp = cf*1e12
let fp = 1/(2*pi*rfo*cf)/1e6
echo "rf_ohm = $&rfo"
echo "cf_pf = $&cfp"
echo "pole_mhz = $&fp"
.endc
.end
