# Design notes

Each entry is a failure seen in a simulation, its cause, and the fix now in
the netlist or bench. Entries 1 to 24 were met while the first channel was
built; figures before a fix there come from first-cut design runs kept
outside the project, and figures after a fix are the project's benches'
unless said otherwise.

## OTA and CMFB (britia_ota, britia_cmfb)

1. **Mirrors gave 1.2 to 1.5 times their nominal current.** Cause: the diode
   and its copies were drawn with different finger widths, and narrow fingers
   in this kit carry more current per micron (narrow-width effect). Fix: every
   mirror uses the finger width of its diode (the tail: 15 fingers of 4 um
   against a 4 um diode).
2. **Open-loop gain at 10 MHz only 26.6 dB.** Cause: an explicit 3 pF shunt
   capacitor at the stage-1 outputs, meant for the zero, set the first pole
   far too low. Fix: removed; the stage-1 pole is set by the gm2 and FF gate
   loads alone (fp1 3.9 MHz at typ).
3. **Still only 34.1 dB at 10 MHz without cascodes.** Cause: NMOS gm/gds is
   only 20 to 30 in this kit at these lengths, so stage 1 had too little
   gain. Fix: NMOS cascodes in stage 1, their gate biased from a replica of
   the input pair so that it follows vin_cm (38.6 dB at typ, ota_ol bench).
4. **CM loop margin fell to 40 degrees.** Cause: the cmc PMOS was widened
   from 20 to 60 um for output headroom, which raised the CM loop's gain;
   above about 0.5 MHz the feedforward paths already roll off the output-CM
   impedance, so more cmc capacitance did not help (1.5 and 3 pF gave 44 and
   42 degrees). Fix: source degeneration of the CMFB pair, 68 kOhm
   (cmloop bench: 71 to 74 degrees over the corners, with the sizes of
   entry 24).
5. **Start-up on a 1 us supply ramp settled 2.78 us after the ramp began at
   slow_cold.** Cause: the rising input common mode lifts every feedforward
   gate through CAC1, and a 100 kOhm bias resistor was slow to bring it back.
   Fix: 50 kOhm (tau 0.06 to 0.12 us); the channel bench's start_us is 1.7
   to 2.2 us over the corners.
6. **Start-up benches kept the rail voltage.** Cause: a 1 F capacitor as the
   DC-free source held whatever voltage the start forced on it. Fix: the
   bench's mixer stand-in (tb_mixer) follows the summing nodes' common mode
   through a low-pass instead of a capacitor.

## Bias and DAC (britia_bias, britia_dac)

7. **Bias outputs 3.7 % high.** Cause: an NMOS cascode of l = 0.2 um had so
   high a Vgs that it pushed the input device into triode. Fix: cascodes
   l = 0.5 um, input devices 16u/2u, cascode bias resistor 24 kOhm.
8. **6 mV of cascode margin at slow_hot in the NMOS copy.** Fix: the PMOS
   widened to 64u/2u to lower its Vsg.
9. **DAC units 1.5 % below their ratio.** Cause: the diode's drain sat
   about 0.1 V above the units'. Fix: a replica of the on-switch in the
   diode's drain, so the diode and the units see the same Vds.
10. **Unit noise 5 % over its share with l = 8 um.** Fix: l = 10 um.
11. **vhi sagged 50 mV and recovered slowly when all bits flipped.** Cause:
    about 95 fC of switch gate charge on 2 pF. Fix: switches half as wide,
    4 pF, the vhi generator's current doubled.
12. **DAC start-up overshoot, 171 uA peak and over 3 us to settle.** Cause:
    vhi came up only at the end of the supply ramp, so ibd rose to 0.93 V and
    overcharged the gate line; the units' 2.5 pF of gate capacitance had been
    left out of the filter's time constant. Fix: the vhi generator fed from
    the unfiltered node, its capacitor tied to vdd, the filter 40 kOhm and
    1.5 pF.

## Comparator (britia_comp)

13. **More than 6 mV of hysteresis.** Cause: a NAND SR latch straight on the
    StrongARM outputs loaded them by a state-dependent gate capacitance; a
    trim at typ ended on codes 47, 15 and 32 instead of 44, 18 and 31,
    leaving -6.5 and +9.5 mV. Fix: inverters between the StrongARM and the
    latch.
14. **About 1 mV of bias towards the opposite of the last decision.** Cause:
    a NOR latch behind a single inverter coupled back through that
    inverter's Miller capacitance; a 0.1 mV alternating input was decided
    wrong every time. Fix: two inverters a side, the first skewed low, then a
    NAND latch.
15. **Offset sigma 2.9 to 3.2 mV with a 4u/0.13u tail.** Cause: the latch
    devices moved the trip about half a millivolt per millivolt on their
    gates, as much as the pair. Fix: a weak 0.5u/1u tail, which cuts those
    shares to 0.2 and 0.16; sigma 1.6 to 1.9 mV over 8 fixed seeds a corner,
    for 1.3 to 1.5 ns more delay.

## Benches

16. **ngspice vectors from an earlier analysis were not found.** Cause: a
    vector made by `let` belongs to the plot of its analysis; after the next
    analysis it is out of scope. Fix: values carried across analyses as
    control variables (`set`), or named with their plot (`ac1.vy1`).
17. **Tian's formula divided by zero at cmc.** Cause: the load side of the
    cmc break is gates only, so the injected current returns wholly through
    the series source (i = -1) and Ti = -i/(1 + i) is infinite. Fix: the
    return ratio multiplied out, T = (-Tv i - 1 - i)/(Tv (1 + i) + i + 2),
    which stays finite and tends to Tv there. The formula was checked on a
    loop with a known return ratio before use.
18. **The channel bench read the tone window at 2.25 us instead of 9 us.**
    Cause: `linearize` uses the transient's print step (0.5 ns), not the
    2 ns the bench assumed. Fix: the transient's step is 2 ns.
19. **The trim bench lost every figure.** Cause: with `.save` of v(outp) and
    v(outn) only, the vector v(outp,outn) does not exist. Fix: the difference
    is formed once with `let`.
20. **ngspice compared no strings in `if $start eq lo`.** Cause: an unquoted
    word is read as a vector name. Fix: the railstart bench loops over
    numbers and sets the start's name alongside.
21. **The channel bench divided by zero at t = 0.** Cause: done was scaled
    by v(vdd), which the supply ramp starts at 0 V. Fix: v(vdd) + 1 uV.
22. **railstart's hold checks printed one name twice**, which signoff reads
    as a range and the sweep script could not read. Fix: one measure name
    for each start (holdp1, holdp2, ...).
23. **The sweep script took `SIGNOFF ERROR: ...` for a bench's run.** Cause:
    its test for a reported run matched any "word word: " line. Fix: it
    looks for lines that start with one of the benches asked for; a tcltest
    case (corners-10) holds it.

## Found in the final review

24. **The output common mode sat up to 35 mV off vcm with mismatch.** Seen
    in the final review: the railstart and hd3 benches run with 8 fixed
    mismatch seeds at slow_hot gave an output CM error of 10 to 35 mV
    (sigma 8 mV), vin_cm sigma 22 mV, and the output devices' headroom fell
    to 45 mV, under DR-5's 50 mV. Cause: the CMFB's two half-tails (4u/0.5u)
    and its mirror (5u/0.5u) were small, and their current mismatch dI
    appears at the input as R dI / 2 through the 68 kOhm degeneration
    (estimated from the kit's mismatch coefficients, not measured device by
    device: about 28 and 15 mV of sigma). Fix: tails 16u/4u (the ibc diode 8u/4u to keep
    the copy), mirror 16u/2u. After: CM error 0.5 to 9.6 mV (sigma 3.9 mV),
    vin_cm sigma 6 mV, headroom 55 to 75 mV over the same seeds; cm_pm 71
    to 74 degrees over the corners. A first try with 16 um long tails and a
    4 um long mirror lost the loop: the output CM went to 0.98 V at
    slow_hot. The cause was estimated, not probed: a mirror Vsg near 0.95 V
    and tails near triode.


## Repairs after the review of the first channel

25. **Bias outputs 4.7 % over their ratio at ff, 1.14 V, 85 C** (1.3 % at
    the locked corners; bias bench over the crossed corners). Cause: MN1C in
    triode put MN1's Vds up to 78 mV below MN2's, and MN1 in weak inversion
    (16u/2u, entry 7) is sensitive to that step. Fix: MN1 and MN2 8u/4u
    with RN 62 squares, MN1C 32u/0.5u, the PMOS cascodes 64u/0.2u with RP 80
    squares. The worst ratio error is now 1.08 % over the locked and crossed
    corners (`make crossed`, runs/crossed/bias.md).
26. **The bias bench printed 0 for its worst-case figures.** Cause: ngspice's
    `vector()` makes an index vector, not a list of values. Fix: `compose`
    with the values.
27. **The comparator bench lost its offset correction.** Cause: a vector
    made before a second `op` is out of scope afterwards (as in entry 16).
    Fix: carried in a `set` variable.
28. **A sweep-script table dropped its row lines.** Cause: a parameter had
    the same name as the output list. Fix: renamed; tcltest case corners-24
    holds it.
29. **The power-up ringing came from the stage-1 local CMFB loop.** On a
    1 us supply ramp at typ the first channel's output common mode fell by
    475 mV after its first rise (railstart's fast start). With the FF2 fix
    alone it still fell 457 mV, with the zero across the sense resistors
    alone 55 mV, and with both 1.6 mV. Cause: the local CMFB loop had 49 deg
    at 17 MHz (s1loop bench on the first channel's netlist). Fix: 74 fF of
    cap_cmim across each 200 kOhm sense resistor, a zero near 11 MHz
    (s1loop: 98 to 113 deg over the locked and crossed corners).
30. **The level-shift sink and the cascode bias followed the rppd corners.**
    The loads kept only 48 mV at ff, 1.14 V, 85 C with high rppd, and the
    pair 35 to 44 mV at the low-rppd crossings. Cause: a long-L sink copied
    from ib1 made the shift follow rppd and process, and 10 uA in RK moved
    the pair's Vds by 25 mV. Fix: the sink is degenerated by RS = RB, so the
    shift is a Vgs difference times RB/RS; the string carries 5 uA and MK
    runs at five times the pair's density.
31. **The FF2 loop's margin stopped at 58 to 63 deg with 800 kOhm.** Cause:
    the 32-segment rppd chain is a distributed RC whose own capacitance adds
    phase at the crossover. Fix: 600 kOhm, with the FF2 devices at
    l = 0.3 um.
32. **The headroom bench lost a figure at one crossing.** Cause: ngspice's
    notes on stderr landed inside a printed number. Fix: stdout and stderr go
    to separate files.
33. **The loop-margin procedure picked a wrong crossing** (tcltest case).
    Cause: Tcl integer division on integer dB inputs. Fix: `double()`.
34. **NaN passed as a number.** Cause: Tcl's `string is double` accepts nan.
    Fix: the benches' own number test.
35. **railstart's ripple window first took almost 3 minutes a corner.**
    Cause: 3 MHz step forcing and every node saved. Fix: 2 MHz forcing and
    six saved vectors, about 2 minutes.
36. **The first fast-start figure flagged 145 mV.** Cause: one overshoot near
    vdd 0.7 V as the cmc pull-ups start, not ringing. Fix: the fall is
    judged from vdd 0.9 V, the bottom of the range the ripple rows cover.
37. **railstart's ripple figures were lost.** Cause: a vector out of scope
    after the transient, and `linearize` changing the current plot. Fix: a
    control variable, and the ripple computed after the loop of starts.

## The OTA core's layout

38. **LVS refused the schematic.** Cause: the estimated wire loads are ideal
    capacitors. Fix: removed once the core was drawn; every bench now
    simulates the extracted core.
39. **CAC and CB came out 30 um a side.** Cause: the kit's Magic cap_cmim
    generator clamps w and l to 30 um. Fix: units of equal total area, m=2
    and m=4 in the schematic (+0.5 % and +0.9 % of capacitance).
40. **LVS shorted gpp and gpn to vdd.** Cause: the trunk table put the gpp
    trunk over the vdd trunk. Fix: trunks on a 1.2 um pitch, which also
    cleared M4.b.
41. **M2.a errors at diode and dummy ties.** Cause: with gate contacts on one
    side the generator's diffusion sits 0.095 um off the cell origin, so the
    tie barely met the strip. Fix: cells placed 0.095 um off, and ties that
    overlap the strip by 0.35 um.
42. **V2.c1 errors at Via2 ends.** Cause: gate and head stubs ended at the
    via's centre. Fix: stubs run 0.15 um past it.
43. **The OTA-alone bench gave no figure** (vin_cm 1.03 V). Cause: an
    unbounded ideal stand-in for the CMFB drove cmc to about 80 V and the
    operating point settled with the outputs high. Fix: a tanh stand-in
    held within the rails, and a `.nodeset` at vcm.
44. **TM1.a error at the 7 um zero capacitors.** Cause: the top-plate tab
    stuck out past the small capacitor's TopMetal1. Fix: the s1cm and g2n
    trunks exchanged, so the tab lies inside it.
45. **20 fF between g2p and g2n.** Cause: the two columns of CB plates were
    0.3 um apart at the axis. Fix: 4 um between the columns; the extracted
    gain at 10 MHz at slow_hot rose from 35.16 to 35.41 dB.

## The extracted core in the channel's benches

46. **The channel's transients ran four times slower on the extracted core**
    (a 3 us trim segment: 26 s on the schematic, 111 s extracted). Cause:
    Magic writes one device a finger (249 fingers and 21 dummies for 26
    devices) and 1290 coupling capacitors, 676 of them under 0.1 fF. Fix:
    layout/reduce.tcl merges equal fingers into m copies, drops shorted
    dummies and grounds couplings under 0.1 fF (51 s); signoff holds the
    result to the schematic.
47. **A first reduction read the gain at 10 MHz 1 dB high** (36.33 against
    35.34 dB at slow_hot). Cause: fingers merged into one device with ng and
    summed junctions; the model takes given junctions as the whole device's
    and lays out its gate-edge perimeter again, about 20 % less drain
    capacitance on a 12-finger device. Fix: m copies of one finger, which
    the model scales exactly (35.33 dB).
48. **The planted layout fault's build failed instead of reaching LVS.**
    Cause: `make layout` also built the reduced netlist, whose extraction
    refuses a layout that does not match. Fix: `make layout` builds the GDS
    alone, `make extracted` the netlist.
49. **The sweep script lost the headroom bench's figures.** Cause: it read a
    shortened line's figures from the run's run.log, which a command bench
    does not write (its log is command.log). Fix: command.log when there is
    no run.log; tcltest case corners-25.
50. **The sweep script could not read a mismatch run.** Cause: signoff sums
    the samples of a corner up on one line of ranges. Fix: one table row a
    sample, read from each sample's log; tcltest cases corners-26 and 27.

## The datasheet's plots

51. **The trim's code sequence dated a code from after a glitch inside it**
    (24 read from 0.952 us instead of 0.950 us in tcltest case plots-12).
    Cause: the step reader dropped every run shorter than 20 ns, the first
    run of the code too, before it joined equal codes. Fix: a held code
    starts at its first run since the previous held code.
52. **Corner names were drawn with subscripts** (slow_cold as slow, cold
    lowered). Cause: pngcairo's enhanced text reads an underscore as a
    subscript. Fix: the terminal is set noenhanced.
53. **The IIP3 plot drew no intercept marks.** Cause: gnuplot's word()
    returns a string, which a using column does not take as a value. Fix:
    the string is added to 0 first.

## The trim logic's benches and flow

54. **The strobe's enable was not timed.** Cause: OpenSTA infers no
    clock-gating check on the AND gate of clkc, because no register follows
    it, so the path from en ended unconstrained at the output buffer. Fix:
    data checks on the gate's pins in the SDC, the gate found by tracing
    clkc back through buffers.
55. **The data check compared the enable with the wrong edges** (setup
    -50.6 ns against the rise before the launch, hold a period too lenient).
    Cause: a data check is a zero-cycle check, and the enable is launched by
    the falling edge. Fix: set_multicycle_path -setup 1 and -hold -1 through
    the enable pin; setup is then 49.4 ns and hold 0.41 ns at the slow
    corner without derate.
56. **The SDC's gate search stopped with STA-0100.** Cause: get_nets
    -of_objects and get_property object_type refuse a port in OpenROAD's
    STA. Fix: the search walks nets and finds the clock's input port with
    get_ports -of_objects and a direction filter.
57. **The logic bench read code 39 for the first trim of reset_done, not
    23.** Cause: the planted current's PWL listed only the new value at each
    step, so it ramped from the start of the run. Fix: each step holds the
    old value up to the step.
58. **The logic bench found no figure of its max measures, then none at
    all.** Cause: ngspice prints "at=" after a max measure's value, and the
    first repair ended the pattern with \s, which Tcl's -line mode lets match
    a newline. Fix: [ \t] in the pattern; tcltest case logic-14.
59. **The first trim sweep listed two misses, at -38.50 and +38.50 mV**
    (codes 18 and 44 against 19 and 43). Cause: both offsets are exactly 25
    rf iu, on the boundary between two codes, where the expected code takes
    the lower one and the model decides by its microvolt gain error (0.8 uV
    left at code 44). Fix: the sweep marks an offset within 0.01 step of a
    boundary whose code is one step off as a tie, and lists it beside the
    failures; the logic bench's cases sit mid-step.

## The Verilog-A model and its bench

60. **The model bench's passives deck stopped with "indexing a scalar".**
    Cause: after `ac lin 1` every vector holds one point and ngspice refuses
    an index on it. Fix: the figures are taken without an index.
61. **The input capacitance came out 8.5 pF at 5 MHz.** Cause: below the
    OTA's unity gain the input admittance carries the Miller image of the
    couplings to the outputs (4.7 pF at 10 kHz, 13 pF near 3 MHz), which in
    the closed loop act as part of Cf. Fix: cin is read at 1 GHz, above
    unity gain (0.92 pF at typ).
62. **The model's DAC step and reset offset were 1.4 % low.** Cause: the
    step read on the transistors already carries their loop's share, and the
    model's own loop took it again. Fix: iu and vos are divided by the
    model's share 1/(1 + (1 + Rf/Rs)/a0). The model's offset at the reset
    code now lies within 0.1 uV of the transistors' at every corner.
63. **The model's HD3 moved by 0.2 dB for a 0.14 % change of a3.** Cause:
    the model's few nodes let the simulator step at the 256-point grid, and
    the interpolation onto the grid added a third harmonic near -95 dBc.
    Fix: the model's transients step at a quarter of the grid. The
    transistors' figure did not move with a finer step (-84.644 dBc at a
    half and a quarter of the grid against -84.652), so their run keeps the
    hd3 bench's step.
64. **A response of the wrong sign stopped the fit with a domain error.**
    Cause: the linear starting fit gave a negative a0, whose logarithm
    failed (tcltest case model-8). Fix: a start from the magnitude alone when
    the linear start is not positive, and a damped step that overflows counts
    as no improvement. The case now fails with the fit's own message.

The planted fault bias_ib1_copy_single (the ib1 output's mirror drawn
without its m=2) was run through the model and bias benches on a copy with
the patch applied (`signoff sim signoff/britia.toml model bias --corner
typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`, 2026-12-20 15:29 UTC,
with ib1 at 24 uA in the clean design, 12 uA under the fault). Stage 1 then
runs at half current, and the fitted figures move as the table below shows
(clean figures from runs/model.md of `make corners`, 15:06 UTC). The bias
bench on the same copy gave ib_err_pct of 49.97 to 50.16 % at the four
corners, so the row bias_ratio fails, while model_zt still holds (0.0021 to
0.0183 dB), because the model is fitted to the faulty transistors.

| corner | a0 clean / fault | fp1 (MHz) | fp2 (MHz) | fz (MHz) | idd (mA) |
|---|---|---|---|---|---|
| typ | 231.3 / 169.4 | 4.26 / 2.92 | 25.8 / 21.2 | 262 / 94.3 | 1.767 / 1.577 |
| slow_cold | 332.6 / 236.5 | 3.53 / 2.39 | 22.8 / 18.8 | 263 / 91.3 | 1.621 / 1.449 |
| slow_hot | 198.2 / 143.3 | 4.07 / 2.78 | 21.0 / 17.3 | 222 / 79.3 | 1.689 / 1.505 |
| fast_cold | 271.0 / 202.6 | 4.56 / 3.15 | 33.2 / 27.1 | 325 / 119 | 1.823 / 1.659 |

## The datasheet

65. **`make plots` drew no IIP3 plot from the first real record.** Cause:
    the plot's reader took the first line of runs/iip3.csv as its header,
    and `make iip3` writes its generator's comment line ahead of it. Fix:
    leading comment lines are skipped, and line numbers in its messages
    still count from the top; tcltest case plots-23.

## The stretch gain on the extracted core

66. **The stretch gain of 36 dB at 10 MHz was missed on the extracted core**
    (35.33 dB at slow_hot; 36.69 dB on the schematic). Cause: the drawn
    wiring adds about 170 fF to each stage-1 output, most of it the cascode
    row's straps and the s1p/s1n trunks to vdd, vss and the cascode source.
    First attempt (entry 45): the level-shift capacitor columns 4 um apart,
    35.41 dB. Second attempt: ib1 from 20 to 24 uA (britia_bias's XMO1 at
    1.2 times MP1's width), so the tail, the level-shift sinks and the
    cascode string all rise by 20 %. `make corners` of 2026-12-20 14:35 UTC
    met every row with 36.80 dB at slow_hot, but `make crossed` then put the
    stage-1 cascode 44 mV above Vdsat at fs_hot_lv_wcs (below the 50 mV
    rule), because the string's 6 uA dropped 150 mV over XRK and raised
    vcasc by 25 mV. Fix: XRK 40 um instead of 48, so the drop is 125 mV again
    (drawn and extracted, DRC and LVS clean). `make corners` of 15:06 UTC:
    36.80 dB at slow_hot (38.79, 40.35 and 40.93 dB at typ, slow_cold and
    fast_cold), OTA headroom at least 92 mV; `make crossed` of 15:21 UTC:
    36.02 dB and 58 mV at the worst crossings; power 2.11 mW at typ (2.04).
    The loop's phase margin fell from 71.2 to 64.9 degrees at fast_cold,
    which is the price of the gain.

## The model in the three bandwidth modes

67. **The three-mode model's edges lay 2.6 to 4.3 % above the transistors'**
    (`signoff sim signoff/britia.toml model --corner typ --samples 0` with the
    first three-mode model, 2026-12-20 18:00 UTC: 10.03, 20.32 and 42.39 MHz
    against 9.78, 19.55 and 40.65 MHz, and 0.158 dB off at both nominal
    edges of the 20 and 40 MHz modes). Cause: the model lacked two parts of
    the loop. The OTA couples each input to the output it drives by 80 to
    100 fF, which in the closed loop lies across Cf. Its Miller image gave
    the OTA's input 0.55 mS of conductance at 40 MHz in the 40 MHz mode,
    where the model held only the 0.94 pF read at 1 GHz. Britia_fb's switches
    also put 33 Ohm (typ) to 167 Ohm (slow_cold) in series with the switched
    capacitors, which raises the network's conductance by 2.2 % at 19.9 MHz
    in the 20 MHz mode. Fix: each mode carries cc and rsw. cin and cc are
    fitted to the OTA's input admittance from the open-loop run, weighed
    against the feedback network's own admittance in the loop, and rsw and
    Cf come from britia_fb's admittance at the mode's nominal edge. The
    errors at typ fell to 0.0045 dB at 5 MHz and 0.011 and 0.034 dB at the
    two edges.
68. **The logic bench stalled with the three-mode model.** Cause: the poles
    were written as ddt(V(x1)) / wp1 with wp1 following the mode pins, which
    OpenVAF turned into an implicit equation whose Jacobian left Newton
    converging slowly (16 iterations a time point without the logic, no
    progress with it). Fix: every charge is written whole, as
    ddt(V(x1) / wp1), and the bench runs its 17 cases in 4.6 s.

The transistors' HD3 at slow_cold fell from -87.75 to -102.51 dBc once
britia_fb's first-cut switches were in the channel (`signoff sim
signoff/britia.toml hd3 --corner slow_cold,typ --samples 0`, 2026-12-20
18:37 UTC), while typ held at -84.61 dBc. The model's cubic, set to match
at 600 mVpp, fell there from 0.111 to 0.020 1/V^2, and `make iip3` now
reads 18.1 mA at slow_cold against 7.8 mA before. The switches carry the
most resistance at slow_cold, and a cancellation between their distortion
and the OTA's is the likely cause. No run has shown it yet, so the
slow_cold intercept stands only for the switches as first cut.

The planted fault bias_ib1_copy_single still moves the model's figures. On
a copy with the patch applied, `signoff sim signoff/britia.toml model
--corner typ --samples 0` (2026-12-20 18:38 UTC) gave a0_10 167.5 (229.3
clean), fp1_10 3.00 MHz (4.35), fz_10 69.0 MHz (165) and idd 1.577 mA
(1.767), while model_zt and model_zt_modes held at 0.0065 and 0.0613 dB.

## The bandwidth modes (britia_fb)

69. **Gates of equal NMOS and PMOS put the slow corners' edges at the
    window.** At 80/80 um on the 4 pF branch, the first cut's width, the
    20 MHz mode's edge at slow_cold came to 0.762 of nominal after the trim,
    against the window's 0.75 (`tclsh scripts/fbsweep.tcl -ratio 1,4 20 40
    60 80`, 2026-12-20 18:42 UTC, runs/fbsweep.md). Cause: the
    on-resistance at slow_cold was 4.5 times typ's, and the NMOS carried
    almost none of it. At the summing node's 0.63 V it has 0.51 V of gate
    drive against a threshold raised by its body: a quarter of the NMOS
    (20/80 um) raised Ron from 393 to only 408 Ohm. Fix: PMOS four times
    the NMOS, 40/160 um on the 4 pF branch and half of that on the 2 pF
    one. Ron is 207 Ohm at slow_cold, the slow edges 0.780 of nominal or
    more, and the summing node carries 0.65 pF where 80/320 um would carry
    1.18 pF.
70. **The 10 MHz mode lost 6 to 9 degrees of loop margin to the switches,
    whatever their width.** The sweep above held the worst margin between
    57.9 and 59.5 deg from 20 to 320 um, against 64.0 to 67.5 deg with the
    gates replaced by 1 mOhm in a scratch copy of the cell (wire loads
    kept, first-cut capacitors; `signoff sim` of loop in the 10 MHz mode at
    the four corners, 18:31 UTC). Cause: each branch's zero, 1/(2 pi Ron C), lies near the loop's
    230 to 310 MHz crossover, and Ron spreads six times from fast_cold to
    slow_cold, so some corner always has it there. Wider gates push it up
    and load the summing node in its place. Not fixed: the row holds with
    3.4 deg to spare at slow_cold, and the width was chosen for the edges.
71. **The zt deck stopped on `{bw}` in its control block.** Cause: ngspice
    substitutes parameters in the netlist only. Fix: the nominal edge is a
    voltage source's level set from bw, read after the operating point (the
    hd3 and ota_ol decks take their tone and edge frequency the same way).
72. **The modes bench read 32.5 mV in the 40 MHz window at typ, where the
    waveform held 1.53 mV.** Cause: the windows' indices assumed a 2 ns
    grid, but linearize took the transient's 0.5 ns step, so every window
    read the trim's staircase before 2.2 us. A second slip lost the trim's
    verdict: a vector made before linearize is gone after it. Fix: the grid
    step is read from the linearized time, and the verdict is kept in a
    control variable. A window shifted by 5 mV in its last 0.2 us, planted
    in the analysis of the saved waveform, now drops both figures.
73. **The stretch gain at the mode's edge is missed in the 40 MHz mode.**
    ota_ol gives 25.05 dB at 40 MHz at slow_hot (27.31 typ, 28.41 slow_cold,
    29.83 fast_cold), and 31.35 to 35.93 dB at 20 MHz in the 20 MHz mode
    (`tclsh scripts/corners.tcl -jobs 3 -out runs/modes ... ota_ol ...`,
    2026-12-20 19:07 UTC). Cause: the OTA's own roll-off into 2.1 pF of Cf
    and the next stage's 0.5 pF. britia_fb adds only its 42 fF output wire
    estimate and the off branches' switch-side capacitance behind the hold
    gates, and the OTA's bias stays the same in every mode (design review,
    M-3). Not attempted in britia_fb, since nothing there can move the
    figure by the 5 dB it lacks; the row is a stretch row and gates nothing.

## The bench source, the CMFB's headroom and the wire estimates

74. **The bench's source set the start-up figure and part of cm_pm.**
    Cause: tb_mixer held its sources on the summing nodes' common mode
    through a behavioural follower and a 1 MHz low-pass (entry 6), a loop
    that belonged to no circuit. Fix: a passive source. Per side the signal
    source is in series with 1 kOhm || 2 pF, and the two sources meet at a
    node that reaches ground only through Ccm. The AC, loop and short
    transient benches hold that node (1 F). The power-up and trim transients
    take 40 pF, a passive mixer's coupling of about 20 pF a side, and the
    startup bench judges the power-up again at 400 pF (row startup_ccm10).
    `tclsh scripts/corners.tcl -jobs 3 ... startup model channel trim` of
    2026-12-20 18:42 UTC: start_us 0.58 to 0.82 us at 40 pF, 2.04 to
    2.55 us at 400 pF (slow_cold the worst), cm_pm 63.3 to 68.6 degrees.
    Entry 6's trap does not return at 40 pF: the rail starts of railstart
    end within 9.6 mV of vcm.
75. **The CMFB's sense device XMA left saturation at a crossing** (Vds -
    Vdsat -10.5 mV at fs, 1.14 V, 85 C, 34.8 mV at slow_hot), and no row
    read the CMFB. Cause: XMA's drain sits one mirror Vsg below vdd and its
    source one Vgs below the outputs' common mode, and the 16u/2u mirror
    diode took 0.63 V at slow_hot. Fix: the headroom bench reads the CMFB's
    pair, half-tails and mirror (row cmfb_headroom), and the mirror is
    24u/0.75u, W/L 32 instead of 8. XMA then keeps 188 mV at slow_hot, and
    the CMFB's least margin is 99.5 mV (a half-tail at slow_hot), from the
    same corner run. Over the crossings (`tclsh scripts/corners.tcl -jobs 3
    -config signoff/crossed/britia_crossed.toml -out runs/crossed ...` of
    18:47 UTC) XMA keeps 144 mV and the CMFB at least 85.7 mV (XMB2 at
    fs_hot_lv_wcs). The output common mode now sits up to 9.6 mV below vcm,
    since the diode's Vsd is lower than the copy's, and vin_cm with it; the
    DAC's switches keep 62 mV (dac_headroom at slow_hot, 77.7 mV before).
76. **With the source's common mode free, the outputs' common mode rang
    near 19 MHz on the 1 us supply ramp.** railstart_fast_fall read
    37.3 mV at slow_cold with a 32u/1u mirror, and 155 mV with the old
    16u/2u one, against 3.6 mV with the follower. Seen in a copy of
    railstart's deck with the fast start alone, run by hand at slow_cold:
    while vdd passes 0.85 to 1.0 V the stage-1 tail node is at 10 to 80 mV
    (the tail in triode), the input common mode swings with the outputs'
    through Rf and Cf, stage 1's and stage 2's common modes swing with
    them, and cmc swings against them. The ring grew as Ccm fell (76 mV at
    10 pF, none at 100 pF) and as the mirror's gate area at da grew (48u/1u
    gave 117 mV, 16u/1u and 24u/0.75u under 1 mV), so the CMFB's mirror
    pole sets how well the start is damped. Fix: the mirror at 24u/0.75u
    (WL 18 um2). From the corner run of 18:42 UTC railstart_fast_fall is
    0.32 to 0.74 mV and cm_pm at slow_cold 63.3 degrees (61.6 with 32u/1u).
77. **The drawn OTA's own row was held with an ideal CMFB and ideal bias.**
    Cause: benches/ota_alone.sp fed the bias pins from current sources and
    held cmc with a tanh behavioural source, since the configuration of kind
    analog lists only the OTA. Fix: the deck includes the schematics of
    britia_bias, britia_cmfb, britia_dac and britia_comp and wires them as
    ota_ol does. signoff simulates them beside the extracted core and notes
    "decks with kit devices that are in no layout: ota_alone (184)".
    `signoff run signoff/britia_ota.toml --only spec -j 3` of 2026-12-20
    19:19 UTC: 36.78 dB at slow_hot, against 36.77 dB from ota_ol in the
    corner run of 18:42 UTC.
78. **The schematic leaves carried no wire capacitance.** Fix: each leaf
    that is not drawn (britia_cmfb, britia_bias, britia_dac, britia_comp)
    carries stated wire estimates as plain capacitors to vss, each with its
    length, at 0.1 fF/um of minimum-width Metal2 from the kit's extraction
    rules; they go when the cell is drawn. The largest are the bias lines
    along the OTA (20 fF), the DAC's gate line (30 fF) and its MSB node s5
    (25 fF). Every row holds in the corner run of 18:42 UTC, which has them.

## The command benches in the modes

79. **The headroom, s1loop and ff2loop benches gave the 10 MHz figures in
    every mode.** Cause: the channel that benches/ota_netlist.tcl writes set
    `.param bw=0` after the header, where signoff puts a row's `at` value,
    so the later default won; `signoff sim ... headroom s1loop ff2loop
    --corner slow_hot --at bw=0,2` printed identical figures for both modes.
    Fix: the default is left out when the header sets bw. The same run then
    gave s1loop 104.97 and 105.17 deg and out_margin_mv 104.60 and 104.74 mV
    in the 10 and 40 MHz modes, and the rows ota_headroom, cmfb_headroom,
    out_headroom, s1_cm_pm and ff2_pm now run in each mode.
80. **The first table of the headroom bench in each mode held no figure.**
    Cause: scripts/corners.tcl looked for a shortened line's log in
    `typ_bw=0`, where signoff names the folder of the run "typ bw=0"
    `typ_bw_0`. Fix: the = of a row's `at` is mapped to _ as well (tcltest
    corners-28, with a recorded log in tests/cases/simdir).

## The drawn DAC and comparator

81. **The DAC's MIMs were beyond the generator's size.** Cause: Magic's
    cap_cmim generator draws at most 30 um a side and only warns, so XCH
    (51.6 um) and XCF (31.6 um) came out as 30 um squares. Fix: the
    schematic gives them as parallel units of the same area, XCH four
    25.8 um squares (m=4) and XCF two 22.35 um squares (m=2).
82. **Vias on the strips of minimum-length devices broke Metal2 spacing.**
    Cause: with the generator's own Via1 and Metal2 on the strips, a 0.5 um
    finger at l 0.13 um leaves 0.105 um from the strips' Metal2 to the gate
    bar (M2.b), and a 0.3 um finger breaks M1.b and V1.b. Fix: the DAC's
    devices are generated with `viasrc 0 viadrn 0`, and each strip reaches
    its strap through a Via1 below the diffusion.
83. **A gate stub at the centre of an even-fingered device.** Cause: it
    lands on a strip, 0.005 um from the next gate contact's Metal2, a notch
    that M2.b flags. Fix: the stub lands on a gate contact, half a pitch off
    centre.
84. **A tap ring sized from the wrong field crossed a resistor.** Cause: the
    ring's width was read from the placed unit's record with its x inserted,
    so the filter row's ring crossed XRF and LVS saw a device of W 0.18 um,
    L 0.82 um. Fix: the ring is sized from the unit without its position.
85. **A schematic fault no longer reached the benches.** Cause: once the
    DAC's layout is listed, the channel simulates its extraction, so
    dac_msb_swapped, a patch of the schematic alone, left dac_span met at
    96.3 mV. Fix: the patch exchanges the MSB pair's drains in the schematic
    and in the layout script alike; LVS still matches, and dac_span reads
    -1.53 mV at typ. Once the channel took the DAC's reduced extraction, a
    rebuild by `make layout` left that netlist stale, and signoff refused it
    as no extraction of the patched cell, so every run gave no value and
    the fault was not caught in a clean-clone CI run of 2026-12-21 (a run
    with no value is no catch). The fault's build is now `make extracted`,
    which draws, extracts and reduces the patched cell again; dac_span then
    reads -1.69 mV at slow_hot (`signoff run --only faults`, 04:22 UTC).
86. **The extracted DAC doubled the trim bench's time.** Cause: Magic
    writes 303 fingers, 51 shorted dummies and 420 couplings; the trim at
    typ took 4.8 minutes against 3.0 with the schematic. Fix: the channel
    simulates the DAC's extraction reduced by layout/reduce.tcl, as the
    OTA's is: 60 devices, one a bit with m units. The units of one bit share
    every net, and the kit scales one draw by 1/sqrt(m), so the spread of a
    bit's summed current, which is all the channel sees, is kept; the DAC's
    own configuration simulates every unit. Trim at typ then took 2.4
    minutes with every figure of trim, dac and span unchanged (`signoff sim
    ... trim dac span --corner typ --samples 0` of 2026-12-21 01:38 UTC).
87. **The generator's narrow one-finger devices fail DRC.** Cause: below
    0.6 um the kit's Magic generator draws a one-finger MOS with Metal1
    under minimum area and Metal1, Metal2 and Via1 spacing errors (M1.d,
    M1.b, M2.b, V1.b); the comparator's 0.3 um buffer devices failed. Fix:
    0.6u/0.26u, the same strength. The tail went from 0.5u/1u to 1u/2u in
    two fingers, the same strength, so that it sits on both sides of the
    axis.
88. **Clock coupling set the comparator's offset.** Cause: clkc's track lay
    beside sn's gate track and one track away from rn's (1.54 fF against
    0.68 fF), so the extracted threshold was 6.1 mV with no mismatch. Fix:
    clkc between sn and rn with supply shields outside them, and each pair's
    tracks equally long. The threshold is 0.12 mV with no mismatch.
89. **Track position and dummies set a node's capacitance.** Cause: longer
    strips to farther tracks, and the units at the ends of an ABBA group
    facing the end dummies; in the OTA's cascode row c1p's longer straps
    gave it 3.4 fF more than c1n. Fix: every strip and gate stub runs to the
    outermost track, a dummy stands in the middle of each ABBA group, and
    the two straps of a pair are stretched to the same length (in the
    comparator the units also face drain to drain).
90. **The OTA's halves were wired unlike (review R2-5).** Cause: pairs gated
    from opposite sides, unpaired straps beside one side of a pair, mirrored
    trunks of unequal length, and a resistor row's mirrored straps at
    different levels: c1p 104.3 fF against c1n 97.2 fF, f2p 73.7 against
    f2n 80.4 fF, 13 of 42 matched node pairs over 2 %. Fix: both halves
    gated from the top, straps mirrored about an unpaired middle net, a
    pair's gate straps placed about another net, trunks as long as their
    mirror, a pair's resistor-row straps side by side on one level. Every
    pair is within 2 % (c1p/c1n 0.17 %, outp/outn 0.09 %, xsp/xsn 1.77 %
    at worst), held by layout/symmetry.tcl in tests/symmetry.test. The core
    keeps its 63.4 um x 331.8 um.
91. **The comparator's offset search cost 24 CPU minutes.** Cause: 26
    transients of 79 ns for each of 32 samples, about 1.9 s each at
    0.75 ms an iteration of the kit's models. Fix: 9 bisections in a
    window of -+20 mV (0.08 mV), a bound that never moved standing for the
    two end checks, and a 50 ns trial: about 25 s a run, with thresholds
    of 1.52 and 1.68 mV where the longer search gave 1.49 and 1.68 mV
    (`signoff sim signoff/britia_comp.toml comp_alone --corner
    typ,slow_hot --samples 2` of 2026-12-21 02:25 UTC).

## The modes bench while receiving, and the trim bench's time

92. **A trim release on a clock edge.** Cause: with trims of 2.75 us,
    release 2 fell at 3.15 us, exactly on a rising edge of the bench clock,
    so the synchroniser caught it 50 ns early and done2_us read 1.3032.
    Fix: trims of 2.8 us, so every release is 50 ns before a rising edge
    (0.3, 3.3 and 6.3 us).
93. **A mode step kicks the output while receiving.** Cause: a capacitor
    switched in at the tone's peak has 0 V across it where it should hold
    the output signal, so it takes its charge from the summing node. The
    output jumps 133 to 137 mV and settles in 59 to 92 ns, where with no
    signal a step moved it 0.8 mV. Fix: none; mode_settle keeps more than
    ten times its margin. The hold gates keep an off capacitor free of
    charge only while no signal is present.
94. **The 40 MHz mode's edge left its window at one crossing.** Cause: the
    drawn DAC's extraction adds capacitance on the summing nodes and its
    steering nodes, and the 40 MHz mode, whose loop gain at its edge is
    smallest, peaks more: at ss_hot_lv_bcs its edge reads 1.2567 x nominal
    (`make crossed` of 2026-12-21 03:13 UTC) against 1.2491 with the DAC and
    comparator as schematics (03:18 UTC) and 1.2458 at the review of the
    modes. The four locked corners hold (0.798 to 1.210). Fix: none yet;
    the mode is to be centred on its own spread with britia_fb drawn, and
    the miss stands in signoff/pending.
95. **The tcltest suite stopped exiting cleanly.** Cause: tcltest runs a
    test's body at the global level, and a new symmetry test assigned the
    global `failed` that tests/all.tcl used for its verdict, so the last
    line raised an error after every test had passed. Fix: the suite's own
    globals are named suite_failed and suite_counts, and the test uses
    another name.

## Every leaf drawn

96. **The 40 MHz mode could not be centred while its capacitors tracked
    the others.** Cause: every mode's edge had been trimmed to 0.970 of
    nominal at typ, but the OTA's small loop gain at 40 MHz lifts that
    mode's edge most where the transistors are slow and the passives fast,
    so its spread over the crossings ran from 0.788 to 1.257 (`make
    crossed` of 2026-12-21 03:13 UTC) while the 10 and 20 MHz modes kept
    about 3 % at both ends. Fix: the Cf banks became equal units of 0.24
    pF, 9, 8 and 17 a side, so the modes close 9, 17 and 34 units. The
    counts put the 40 MHz edge near 0.95 of nominal at typ and the other
    two just under nominal; on the schematic britia_fb the crossings then
    read 0.768 to 1.221 in the 40 MHz mode, 0.780 to 1.207 in the 10 MHz
    and 0.776 to 1.213 in the 20 MHz mode (`tclsh scripts/corners.tcl -jobs
    2 -config signoff/crossed/britia_crossed.toml -out runs/crossed zt` of
    06:13 UTC). A first try with 8, 7 and 15 units of 0.27 pF centred the
    40 MHz mode but left the 20 MHz mode 2.2 % from its top end.
97. **Splitting the CMFB's sense pair into two fingers took 15 to 16 mV
    from its half-tails.** Cause: at 20 uA two 5 um fingers need about 15
    mV more Vgs than one 10 um finger (tt, 27 C, a single-device operating
    point), which lowers ct1 and ct2, so cmfb_headroom fell from 174.7 to
    166.1 mV at typ and from 99.5 to 83.4 mV at slow_hot, now on XMT1.
    Fix: ng=2 is kept, because the common-centroid row needs two units of
    each device, and the margin at slow_hot stays 33 mV above the row's 50
    mV.
98. **The CMFB's 192 um sense resistors drawn whole made a 69 um tower on
    a 57 um cell.** Cause: unsplit resistor lengths. Fix: equal series
    segments, 32 um for the sense resistors and 32.5 um for the
    degeneration, interleaved in one row; the cell went from 6775 to 4936
    um^2 before its guard ring.
99. **The first runs of cmfb_alone ended in "no such vector".** Cause: a
    vector made with `let` belongs to the current plot, so the next `op`
    or `dc` hides it. Fix: values are carried across analyses in `set`
    variables, or taken by `meas ... find ... when` on the same sweep.
100. **Alternating switch stubs coupled the summing node to the switch
    nodes.** Cause: every finger's strip of the wide mode switches ran its
    own Metal2 stub at 0.51 um pitch, so inp-x4p read 126 fF and inp-x2p
    135 fF. While a switch is off, its hold gate ties the switch node to
    the output, so that coupling adds straight to Cf. Fix: the
    summing-node strips end in a Metal2 bus over the device that rises at
    both device ends, the switch-node strips run straight up, and contacts
    cover 40 % of each finger; inp-x4p fell to 47.5 fF.
101. **Column buses under another net's plates.** Cause: Metal4 under a
    Metal5 bottom plate couples at 67 aF/um^2, about 4 fF a plate crossed.
    Fix: britia_fb's buses run in Metal3 (23 aF/um^2), and each column
    holds at most two banks, the smaller group at the bottom.
102. **A MIM side of 12.595 um is not on the grid.** Cause: the kit's
    generator centres the unit, so a side in 5 nm steps puts its edges on
    2.5 nm; Magic draws 12.6 um. Fix: MIM sides in 10 nm steps, and the
    schematic says the drawn 12.6 um.
103. **fbsweep would have swept the extraction, not its scaled schematic.**
    Cause: with britia_fb's layout in the channel's configuration, the
    sweep's own [[cell]] only adds a schematic, and signoff simulates the
    extraction; a second [[cell]] entry is refused. Fix: fbsweep runs
    `--schematic`, so every cell in the sweep is a schematic.
104. **fb_alone counted Rf twice.** Cause: its time constant was
    Im(Y)/(w Re(Y)^2), which is C R^2. Fix: Im(Y)/(w Re(Y)).
105. **britia_fb's N side read 8 fF more Cf than its P side.** Cause: the
    outn bus below the array lies over the N columns' buses, and the
    collectors' P-before-N order put 4.2 fF more on inn-x2n than on
    inp-x2p. Fix: the collectors run x2n, x2p, inn, inp, x4p, x4n (the
    best of all 48 orders of adjacent pairs, each extracted), twins 4 um
    apart; fb_pn_imbalance went from -0.4 % to within +-0.2 %.
106. **The drawn feedback network lowered every mode's edge, the 40 MHz
    mode's most.** Cause: with 12.6 um units throughout, the drawn cell
    read +4.78, +2.38 and +0.93 % on Rf Cf in the 40, 20 and 10 MHz modes
    (the off switches' coupling, about 83 fF a side with both off, and the
    MIM fringe of about 2.2 fF a unit), and the 40 MHz mode's edge fell to
    0.7467 of nominal at ff_hot_lv_wcs, outside its window. Fix: C1's
    units alone shrink to 12.42 um, C2's and C4's stay 12.6 um; the
    crossings then read 0.7670 to 1.2222 in the 40 MHz mode (tries at
    12.30, 12.44, 12.43 and 12.42 um, `signoff sim
    signoff/crossed/britia_crossed.toml zt` of 06:45 to 06:54 UTC).
107. **fb_tau misses its own limit in the 40 MHz mode at fast_cold.**
    Cause: the centred cell needs more Cf than the target network (9 units
    of 12.6 um) in the 40 MHz mode, because the drawn summing nodes carry
    more load than the schematic's estimates and so the loop lifts the edge
    more; and C1's offset is MIM, which follows the cap corner, while the
    extras it offsets are wiring, which the extraction gives once for every
    corner. Tries: single-ended with 12.6 um units (+4.78 % at typ),
    single-ended with C1 centred at 12.42 um (+1.76 % typ, +2.28 %
    fast_cold), both summing nodes driven in antiphase as in the channel
    (+1.10 % typ, +1.54 % fast_cold, limit 1.2 %). Fix: none yet. The
    channel's own row holds 2.2 % to both ends of the window at the
    crossings; the miss stands in signoff/pending. Cancelling the off
    switches' coupling with cross-coupled wiring capacitance (inn to x2p
    and x4p, inp to x2n and x4n), which follows no corner either, would let
    C1 return to 12.6 um.
108. **The bias copies moved together with the NMOS input pair's
    mismatch.** Cause: MN1 and MN2 at 8u/4u (32 um^2 each) in moderate
    inversion; their mismatch shifted all five outputs alike, and
    bias_alone_ratio reached 3.41 % at slow_cold and 3.00 % at fast_cold
    (`signoff sim signoff/britia_bias.toml bias_alone` of 2026-12-21 06:13
    UTC). Fix: MN1 and MN2 at 16u/8u, four times the area at the same W/L,
    drawn as eight ABBA units; the worst fell to 1.55 % (`signoff run
    signoff/britia_bias.toml` of 06:18 UTC). MN1's own margin at typ fell
    from 75.9 to 63.9 mV with the longer channel (bias bench, 06:14 UTC).
109. **XCV was too large for one MIM.** Cause: the kit's cap_cmim generator
    takes at most 30 um a side, so 36.5 um could not be drawn as one
    device. Fix: two units of 25.8 um (1331 against 1332 um^2).
110. **The output common mode dipped 38 mV on the fast supply ramp at
    slow_cold once the CMFB was drawn.** Cause: the sense pair split into
    two fingers for its common-centroid row (note 97). Swapping one change
    at a time on the schematics at slow_cold (`signoff sim
    signoff/britia.toml railstart --corner slow_cold --schematic`, 07:40
    to 07:50 UTC): the drawn CMFB 41.2 mV, the CMFB before drawing 2.6
    mV, the sense pair back to one finger 2.7 mV, the mirror back to three
    fingers 43.3 mV, the resistors unsplit 39.6 mV, the bias's MN1 and MN2
    back to 8u/4u 36.1 mV, the pair at 20u in two fingers 27.7 mV. With
    the pair's higher Vgs the CMFB takes hold later on a fast ramp at the
    slow, cold corner, so the outputs first rise above vcm and then fall
    back. Fix: none at the corners; railstart_fast_fall keeps 11.6 mV of
    its 50 mV at slow_cold (`make corners` of 07:33 UTC), and the
    one-finger pair cannot be drawn in common centroid. The crossings are
    note 112.
111. **The model's OTA fit ended in a shallow minimum on the schematics.**
    Cause: at slow_hot in the 10 MHz mode, with every cell as its
    schematic, the linear (Sanathanan-Koerner) start gave a0 near 3, and
    the descent stopped at an rms error of 0.63 (first as "did not converge
    in 200 iterations"; `signoff sim signoff/britia.toml model --corner
    slow_hot --schematic` of 2026-12-21 07:33 UTC). Fix: the descent runs
    from the linear start and from the magnitude start and keeps the lower
    cost, with up to 2000 iterations; the same response now fits with a0
    199.3 and an rms error of 0.083 (tests/model.test, case model-4b). The
    extracted corners fit to the same parameters as before.
112. **The CM fall on the fast ramp exceeds its row at one crossing.**
    Cause: at ss_cold_hv_bcs the drawn channel's output common mode
    overshoots vcm by about 35 mV as vdd passes 0.9 V and falls back by
    71.2 mV (`make crossed` of 2026-12-21 09:18 UTC; the other crossings
    read under 5 mV). The CMFB wakes late on a fast ramp at the slow, cold
    corners while cmc's pull-ups are fully on. On the fast ramp alone at
    that crossing, with britia_cmfb's schematic in the drawn channel
    (ngspice on the crossing's deck, 09:24 to 09:26 UTC): as drawn 49.7
    mV, sense pair in one finger 47.7, the pair at 20u in two fingers 55.1,
    at l = 0.35 um 64.1, XCC at 5 um a side 33.9, at 20 um 139.0, XCC to
    vss 50.9. The wiring adds about 21 mV, and XCC, which holds cmc to
    vdd, sets most of the overshoot. Fix: none yet; the miss stands in
    signoff/pending. A smaller XCC with a check of the supply-step rows,
    or a start-up path that lets the CMFB hold cmc before the pull-ups
    lift the outputs, is the next try.
113. **The planted fault fb_enables_swapped stopped being judged once
    britia_fb was drawn.** Cause: its patch exchanged the enables in the
    schematic only, and signoff refused the unpatched extraction as no
    extraction of the patched cell, so no run gave a value (`.ci/run` on a
    clean clone of 1131673, 2026-12-21 09:31 UTC). Fix: the patch makes the
    same slip in the layout script's device table, and the fault's build
    extracts again (`make extracted`); the 20 MHz mode's edge then reads
    0.632 of nominal at typ and the row bandwidth fails (`signoff sim` on
    a patched copy, 09:32 UTC).
