.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers them
.. ---------------------------------------------------------------------------

Design review record
====================

Three reviews have been held: one of the plan before any circuit existed
(DR-1 to DR-10), a second reading of the plan (S-1 to S-3), and one of the
first channel as landed (R-1 to R-10). Each finding is listed below with its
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
     - every feedforward bias RC at tau 0.3 us or less at typ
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
