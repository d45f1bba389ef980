.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers them
.. ---------------------------------------------------------------------------

Design review record
====================

Six reviews have been held: one of the plan before any circuit existed
(DR-1 to DR-10), a second reading of the plan (S-1 to S-3), one of the first
channel as landed (R-1 to R-10), one of the built specification (R2-1 to
R2-5), one of the second plan for the bandwidth modes and the drawn leaves
(M-1 to M-4), and one of the bandwidth modes as landed (R3-1 to R3-5). Each finding is listed below with its
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A run names a bench of the sign-off configuration
(``signoff/britia.toml``); every bench there runs at the four corners in
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - FF1's gate on the virtual ground leaves the stage-2 current unset: at
       slow_cold its overdrive falls from about 200 to 55 mV (about 40 uA a
       side instead of 400)
     - high
     - every feedforward gate is AC-coupled through cap_cmim and biased from
       a mirror through rppd; cmc drives a DC-coupled PMOS at each output
     - ota_ol (row ol_gain), hd3 (row hd3)
   * - DR-2
     - the DAC's current direction contradicted itself; built as a sink with
       keep-on-q=1 the trim runs to a rail and leaves 80 to 90 mV
     - high
     - one contract: raising the code lowers v(outp) - v(outn); britia_dac
       sinks, a set bit from inn
     - span (vout at code 0 above that at code 63, every corner); trim (row
       resid_offset, +40 and -40 mV planted)
   * - DR-3
     - the DAC did not span 80 mV at fast_cold (79.7 mV before mirror error)
     - high
     - Iu = ibd / 13 = 0.77 uA
     - span (row dac_span, every corner)
   * - DR-4
     - block benches biased the OTA away from the channel's point (vin_cm
       45 to 53 mV off vcm in the channel)
     - high
     - every bench holds the DAC at reset code on the inputs; ota_ol closes
       DC through a copy of Rf and a choke; every bench prints vin_cm
     - ota_ol, loop, cmloop, hd3, noise, railstart, trim (vin_cm printed)
   * - DR-5
     - headroom checked at one corner and without the DAC; output devices
       about 12 mV from triode at the 150 mV peak at slow_hot
     - high
     - headroom arithmetic at slow_cold and slow_hot in the OTA and DAC; the
       output devices' margin read over a period at 600 mVpp
     - project row out_headroom (>= 50 mV, every corner)
   * - DR-6
     - the trim bench could not fail a trim that does nothing (8 untrimmed
       samples pass with probability 0.45)
     - high
     - three trims a run: as drawn, +40 mV and -40 mV planted; the worst is
       printed
     - trim (rows resid_offset and trim_time, 8 samples, every corner)
   * - DR-7
     - the channel bench passed a broken trim or an oscillating channel
     - medium
     - zt_dbohm printed only if done rose, the offset after done is within
       20 mV and no spur reaches -40 dBc; start-up judged against end-of-run
       values
     - channel (rows channel_zt, channel_typ, startup)
   * - DR-8
     - the noise budget missed the DAC's correlated bias-line noise at codes
       0 and 63 (8.7 pA/rtHz at slow_hot)
     - medium
     - noise read at codes 0, 32 and 63, the worst printed; the DAC's gate
       line filtered (40 kOhm, 1.5 pF and the unit gates)
     - noise (row noise)
   * - DR-9
     - start-up budgeted at its limit, with the coupling capacitors' bias RCs
       unbudgeted (4.8 us at slow_hot)
     - medium
     - every feedforward bias RC at tau 0.3 us or less at typ, but for the
       FF2 PMOS gates: since R-3 their open RC is about 0.7 us, and their
       closed self-bias loop, not that RC, sets how fast they settle
     - channel (row startup)
   * - DR-10
     - pre_in_mv divided by a fixed 3, misreading the stretch row by 7 %
     - low
     - divided by the run's own 1 + Rf/Rs
     - trim (row offset_sigma_stretch)
   * - S-1
     - cmloop broke the outputs, reading the feedforward paths' CM feedback
       and the CMFB's together
     - high
     - the CM loop broken at cmc by Tian's method, Rf, Cf and the
       feedforward paths closed
     - cmloop (row cm_pm)
   * - S-2
     - a second stable state with inputs and outputs at a rail
     - high
     - the cmc PMOS, driven fully on by the CMFB, overcomes the stage-2 load
     - railstart (project rows railstart_cm, railstart_diff)
   * - S-3
     - a trim that never finishes dropped out of the worst case
     - medium
     - resid_mv and done_us printed only if done was low after each reset
       and rose after each release; every SAR register has a reset
     - trim (rows resid_offset, trim_time)
   * - R-1
     - the stage-1 cascode in triode at slow_hot (-1.8 mV) and at fs,
       1.14 V, 85 C (-66 mV, 35.6 dB at 10 MHz); the pair at 6 mV with
       low-value rppd
     - high
     - a level shift (rppd RB with CB across it, a degenerated sink) between
       each stage-1 output and its gm2 gate lifts the stage-1 outputs; pair
       at l = 0.5 um, cascodes twice as wide, the cascode string at 5 uA
       (6 uA since ib1 rose to 24 uA) with its replica at five times the
       pair's density
     - headroom (project row ota_headroom, >= 50 mV: 92 mV at slow_hot, 58 mV
       at ff_hot_lv_wcs, the worst crossing); ota_ol (stretch row met on the
       extracted core since ib1 rose to 24 uA, 36.8 dB at slow_hot, design
       notes entry 66)
   * - R-2
     - the stage-1 local CMFB loop had no bench and 49.8 to 55.5 deg
     - medium
     - 74 fF of cap_cmim across each 200 kOhm sense resistor, a zero near
       11 MHz
     - s1loop, the loop broken at the loads' gates by Tian's method in the
       closed channel (project row s1_cm_pm, >= 55 deg: 98 deg at the worst
       crossing)
   * - R-3
     - the FF2 PMOS self-bias loop had about 40 deg with its crossover in
       the band
     - high
     - its DC path raised from 50 to 600 kOhm, so the loop crosses at 2 to
       3 MHz, below the output pole; the FF2 devices at l = 0.3 um
     - ff2loop, both PMOS gates broken, common and differential mode
       (project row ff2_pm, >= 55 deg: 63 deg at the worst crossing)
   * - R-4
     - the channel's spur check was blind on whole-MHz bins and above the
       2 ns grid's Nyquist frequency
     - medium
     - every 0.5 MHz bin but the tone's is counted; a remainder taken on
       the simulator's own time points after the tone is removed catches
       what the grid folds; zt_dbohm is lost on either above -40 dBc
     - channel (spur_dbc, rest_dbc); disturbances of 10 and 200 MHz added
       to scratch copies of the deck lost zt_dbohm
   * - R-5
     - the outputs' common mode rang at about 10 MHz during the 1 us supply
       ramp
     - medium
     - the cause was the local CMFB loop of R-2 (its zero alone took the
       fall from 475 to 55 mV, with R-3's fix to 1.6 mV)
     - railstart (project rows railstart_cm_ripple and railstart_diff_ripple
       on the 1 ms ramp, railstart_fast_fall on a 1 us ramp)
   * - R-6
     - copies made with m= share one mismatch draw
     - low
     - none needed: every m= instance is a set of copies summed into one
       node (bias outputs, DAC switches and replicas, MIM units); each has
       its reason beside it
     - read in the cells; no run
   * - R-7
     - cell headers quoted figures from decks outside the project
     - low
     - scratch-deck figures dropped or replaced by the project's runs; new
       benches for the bias, the DAC and the comparator
     - bias, dac, comp (project rows bias_ratio, dac_headroom, comp_delay)
   * - R-8
     - two documents folders, and no severity in the review table
     - low
     - one folder, doc/, and this table
     - none needed
   * - R-9
     - the README miscounted the planted faults still to come
     - low
     - corrected
     - none needed
   * - R-10
     - the DAC diode's drain replica in triode; bias cascodes MN1C and MP1C
       in triode at some crossings
     - low
     - the bias mirrors resized (worst ratio error 1.08 %, from 4.7 % at
       ff_hot_lv_wcs); MN1C and MP1C still leave saturation at hot corners
       and the replica keeps a +0.07 to +0.27 % ratio error, both noted in
       their cells
     - bias (project row bias_ratio, <= 3 %), dac (dac_headroom, replica
       margin printed)
   * - R2-1
     - the mixer stand-in fed the summing nodes' common mode back to its
       sources through a behavioural follower: it set the start-up figure
       (0.32 us with a fixed level, 1.83 us as committed, none with
       1.6 nF) and about 5 deg of cm_pm (57.9 deg at slow_cold with a fixed
       level)
     - high
     - tb_mixer is passive: per side a source in series with 1 kOhm || 2 pF,
       the two sources' far ends on a node held only by Ccm (1 F in the AC,
       loop and short benches; 40 pF, a passive mixer's coupling, in the
       power-up and trim transients); the CMFB mirror resized for the
       fast-ramp ring that the free common mode showed (design notes 74,
       76)
     - netlist-3 to netlist-5 (the source is passive, every bench names its
       Ccm); startup (project row startup_ccm10, 400 pF: 2.55 us at
       slow_cold); channel (row startup: 0.82 us at slow_cold); cmloop (row
       cm_pm: 63.8 deg at slow_cold), `make corners` of 2026-12-20
       20:29 UTC
   * - R2-2
     - the CMFB's sense device XMA left saturation at a crossing (Vds -
       Vdsat -10.5 mV at fs, 1.14 V, 85 C) and no row read the CMFB
     - medium
     - the mirror XMPA/XMPB at 24u/0.75u, so its Vsg no longer pushes XMA's
       drain down; the headroom bench reads the CMFB's pair, half-tails and
       mirror by their nets
     - headroom (project row cmfb_headroom, >= 50 mV: 99.5 mV at slow_hot
       in `make corners` of 2026-12-20 20:29 UTC; 85.7 mV at fs_hot_lv_wcs in `make
       crossed` of 20:52 UTC)
   * - R2-3
     - the drawn OTA's own row held cmc with a tanh behavioural source and
       fed its bias pins from ideal sources
     - medium
     - benches/ota_alone.sp wires the schematics of britia_bias,
       britia_cmfb, britia_dac (reset code) and britia_comp around the
       extracted core, and britia_fb in the 10 MHz mode as the load
     - ota_alone (row ota_alone_gain of signoff/britia_ota.toml: 36.65 dB
       at slow_hot in ``.ci/run`` on a clean clone of 13142ba)
   * - R2-4
     - the schematic leaves carried no estimated wire loads
     - low
     - stated wire estimates as capacitors to vss, each with its length, in
       britia_cmfb (cmc, avg, da), britia_bias (output lines), britia_dac
       (s5 to s0, gate lines, steering gates), britia_comp (sn, rn, xa, xb)
       and britia_fb (summing nodes, outputs, switch nodes, with the MIM
       bottom plates); each goes when its cell is drawn
     - read in the cells; every row of ``make corners`` of 2026-12-20
       20:29 UTC has them
   * - R2-5
     - the README's claim that each matched group of the OTA is in a row of
       its own is not quite right, and M1P and M1N are gated from opposite
       sides (c1p 104.3 fF against c1n 97.2 fF)
     - low
     - the README names the rows that groups share; both halves of every
       pair gated from the top and wired alike (design notes 89 and 90):
       c1p 107.4 against c1n 107.3 fF, every one of 42 matched node pairs
       within 2 %
     - tests/symmetry.test holds every pair of the extraction that `make`
       builds to 2 %; ota_alone_gain and loop_pm on the redrawn core
   * - M-1
     - switches sized for a branch zero at 2 GHz add about 8.4 pF to each
       summing node and leave loop_pm at 41.7 deg in the 10 MHz mode
     - high
     - the transmission gates sized from sweeps of their width in every mode
       and corner (scripts/fbsweep.tcl, runs/fbsweep.md): PMOS-heavy gates,
       40/160 um on the 4 pF branch and 20/80 um on the 2 pF branch, the
       NMOS carrying little current at the summing nodes' level
     - loop (row loop_pm: 57.9 deg at slow_cold; loop_pm_modes: 60.7 deg
       at slow_cold, 20 MHz), cmloop (cm_pm_modes: 69.8 deg), `make
       corners` of 2026-12-20 20:29 UTC
   * - M-2
     - with typ trimmed onto nominal the 20 MHz mode read +25.03 % at
       fast_cold
     - high
     - each mode's capacitors trimmed so that its edge at typ is 0.970 of
       nominal (0.9697, 0.9696, 0.9709)
     - zt (project row bandwidth, +-25 % in each mode: 0.772 at slow_cold,
       20 MHz, to 1.210 at fast_cold, 20 MHz)
   * - M-3
     - a mode-switched stage-2 bias starves the cmc devices (536 uA against
       134 uA at slow_hot)
     - medium
     - the OTA's bias is the same in every mode; the modes switch only
       britia_fb's capacitors
     - hd3 (project row power_modes: 2.12 mW in every mode at typ;
       hd3_modes: -72.2 dBc at slow_hot, 40 MHz)
   * - M-4
     - a model held only at 5 MHz cannot see the mode (its 40 MHz edge
       50.1 MHz against 40.3 MHz)
     - medium
     - the model takes bw1 bw0 and carries Cf, the switches' resistance and
       the OTA's fit per mode, each fitted with that mode's britia_fb as
       the load
     - model (project row model_zt_modes, at the 19.9 and 39.8 MHz edges:
       0.034 dB at worst)
   * - R3-1
     - the 40 MHz mode's edge sits 0.4 % inside its window at one crossing
       (1.2458 at ss_hot_lv_bcs)
     - medium
     - britia_fb's banks made of equal cap_cmim units, 9, 8 and 17 a side,
       so that each mode's edge is centred on its own spread (design note
       96); with the cell drawn, C1's nine units shrunk to 12.42 um to
       offset the off switches' coupling (design note 106)
     - zt (row bandwidth) at the crossings, every leaf extracted, `make
       crossed` of 2026-12-21: 0.767 to 1.222 in the 40 MHz mode, 0.774 to
       1.212 in the 20 MHz and 0.778 to 1.205 in the 10 MHz mode, at least
       2.2 % to both ends; before, `make crossed` of 03:13 UTC and the
       schematic run of 06:13 UTC in runs/crossed/zt.md's history
   * - R3-2
     - mode_settle is read with no signal, where its row says receiving
     - low
     - the modes bench receives a 1 MHz tone at 600 mVpp through every step
       after the trim; settling is read against each window's last whole
       tone period and the offset as its mean (benches/settle.tcl, design
       note 93)
     - modes (rows mode_settle: 0.092 us at slow_cold; mode_offset:
       1.68 mV at slow_hot), `make corners` of 2026-12-21 02:38 UTC;
       tests/settle.test
   * - R3-3
     - a pending 'tool:' row that is no tool fault
     - low
     - the row dropped; the README's sign-off section says that a
       ``--corner`` summary judges every row at the corners given
     - signoff/pending
   * - R3-4
     - loop_pm in the 10 MHz mode keeps 2.9 deg, set by the switches' Ron
       zero near the crossover
     - note
     - britia_fb drawn with its switch nodes on Metal3 buses, the switches'
       source and drain strips on wide buses (about 3.5 and 6 Ohm of wiring
       by the sheet-resistance estimate in layout/britia_fb.tcl, against
       207 and 416 Ohm of switch), the summing-node strips kept
       apart from the switch-node strips (design notes 100 and 101). The
       drawing still costs 1.7 deg: the extraction loads the summing nodes
       and the outputs beyond the former estimates. Margin 0.7 deg, within
       2 % of the limit (a finding, not a miss)
     - loop (row loop_pm): 55.7 deg at slow_cold extracted against 57.4 deg
       on the schematic, `make corners` and `make schematic` of 2026-12-21
       (runs/views.md)
   * - R3-5
     - half of CI's time is one bench
     - medium
     - each bench's seconds printed by ``make test`` (scripts/benchtime.tcl);
       the trim bench shortened where nothing is decided (first release at
       0.3 us, resets of 0.2 us, 2.8 us a trim, largest step 10 ns); the
       DAC's extraction simulated reduced in the channel (design note 86);
       the comparator's own search shortened (design note 91)
     - the CI run named in the README's sign-off section, with each
       bench's seconds
