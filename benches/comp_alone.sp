* comp_alone: input-referred offset of the comparator alone, by a search
* ----------------------------------------------------------------------------
* comp_alone.sp: comparator offset found by bisection at 0.6 vdd
* ----------------------------------------------------------------------------
* britia_comp with its inputs at the OTA outputs' common mode, 0.6 vdd, and
* a differential step between them. clkc comes through two inverters, the
* last one the strobe gate's output stage (0.74u/1.12u, as the kit's and2_1
* has), from a 33 MHz bench pulse. q and qb each drive one flip-flop D
* input (0.42u/0.42u, as the kit's dfrbp_1 has), the logic's load.
*
* One decision is two strobes: the first, at 5 ns, with the input at 25 mV
* of the sign asked for, sets the latch's previous state; the input then
* steps to the trial value at 22 ns, the second strobe rises at 35 ns, and
* q is read at 50 ns, 15 ns after the strobe and before clkc falls. For
* each previous state the threshold is bisected 9 times in a window of
* -+20 mV (0.08 mV). A threshold outside the window leaves one end of the
* interval where it started, and then no figure is printed.
.include spice/britia_comp.spice
.param vcm={0.6*vdd}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdp inp cm pulse(0 0 22n 1n 1n 1u 2u)
Vdn cm inn pulse(0 0 22n 1n 1n 1u 2u)
Xdut vdd 0 inp inn clkc q qb britia_comp

* ---- strobe through its gate ------------------------------------------------
Vck ck0 0 pulse(0 {vdd} 5n 0.1n 0.1n 15n 30n)
XB1N ck1  ck0 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XB1P ck1  ck0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
XB2N clkc ck1 0   0   sg13_lv_nmos w=0.74u l=0.13u ng=1
XB2P clkc ck1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* ---- the logic's inputs -------------------------------------------------------
XLQN dq  q  0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XLQP dq  q  vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XLBN dqb qb 0   0   sg13_lv_nmos w=0.42u l=0.13u ng=1
XLBP dqb qb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

.save v(q) v(vdd) v(inp) v(inn) v(clkc)
.control
set failed = 0

* ---- one search for each previous decision --------------------------------
foreach previous 1 0
  set lo = -0.02
  set hi = 0.02
  let first = 0.0125
  if $previous = 0
    let first = -0.0125
  end
  set half1 = "$&first"

  * trials: 9 bisections
  foreach trial 1 2 3 4 5 6 7 8 9
    let vt = ($lo + $hi)/2
    let vt2 = vt/2
    set half2 = "$&vt2"
    set vtrial = "$&vt"
    alter @vdp[pulse] = [ $half1 $half2 22n 1n 1n 1u 2u ]
    alter @vdn[pulse] = [ $half1 $half2 22n 1n 1n 1u 2u ]
    tran 0.1n 50n 0 0.1n
    let last = length(time) - 1
    let decision = v(q)[last] gt 0.5*v(vdd)[last]
    set said = "$&decision"
    if $said = 1
      set hi = $vtrial
    else
      set lo = $vtrial
    end
    destroy all
  end

  * the window's ends: a bound that never moved means no threshold inside
  if $lo = -0.02
    echo "comp_alone: q = 1 down to the window's bottom after a $previous; no offset"
    set failed = 1
  end
  if $hi = 0.02
    echo "comp_alone: q = 0 up to the window's top after a $previous; no offset"
    set failed = 1
  end
  let threshold = 1000*($lo + $hi)/2
  set threshold$previous = "$&threshold"
end

* ---- figures ------------------------------------------------------------------
if $failed = 0
  let after1 = $threshold1
  let after0 = $threshold0
  echo "threshold_after1_mv = $&after1"
  echo "threshold_after0_mv = $&after0"
  let hysteresis = after1 - after0
  echo "hysteresis_mv = $&hysteresis"
  let worst = abs(after1)
  if abs(after0) > worst
    let worst = abs(after0)
  end
  echo "offset_mv = $&worst"
end
.endc
.end
