// ----------------------------------------------------------------------------
// britia_ana.va: behavioural model of one britia channel
// ----------------------------------------------------------------------------
//
// Continuous-time only, for OpenVAF: no cross, timer, transition, idtmod or
// absdelay. The comparator is a steep tanh of the output difference and
// ignores clkc, so the logic reads the sign that the latch would hold. The
// mode pins blend three parameter sets by smooth weights, exactly one of
// them at full weight while the pins sit at the rails.

`include "constants.vams"
`include "disciplines.vams"

module britia_ana(vdd, vss, iref, inp, inn, outp, outn,
                  d5, d4, d3, d2, d1, d0, clkc, q, qb, bw1, bw0);

    inout vdd, vss, iref, inp, inn, outp, outn;
    inout d5, d4, d3, d2, d1, d0, clkc, q, qb, bw1, bw0;
    electrical vdd, vss, iref, inp, inn, outp, outn;
    electrical d5, d4, d3, d2, d1, d0, clkc, q, qb, bw1, bw0;

    // first pole, then zero and second pole
    electrical x1, x2;

    // Cf's plates on the switches' side
    electrical xfp, xfn;
    branch (xfp, outp) swp;
    branch (xfn, outn) swn;

    // ---- 10 MHz mode (bw1 bw0 = 0 0), OTA loaded by its network ------------
    parameter real a0_10  = 236     from (1:inf);   // differential DC gain (V/V)
    parameter real fp1_10 = 4.3e6   from (0:inf);   // first pole (Hz)
    parameter real fp2_10 = 23e6    from (0:inf);   // second pole (Hz)
    parameter real fz_10  = 165e6   from (0:inf);   // feedforward zero (Hz)
    parameter real cin_10 = 2e-12   from [0:inf);   // input capacitance per side to vss (F)
    parameter real cc_10  = 80e-15  from [0:inf);   // input to the output it drives inverted, per side (F)
    parameter real cf_10  = 8e-12   from (0:inf);   // feedback capacitance per side (F)
    parameter real rsw_10 = 30      from [0:inf);   // resistance in series with Cf, the switches' (Ohm)

    // ---- 20 MHz mode (0 1) -------------------------------------------------
    parameter real a0_20  = 236     from (1:inf);
    parameter real fp1_20 = 4.6e6   from (0:inf);
    parameter real fp2_20 = 38e6    from (0:inf);
    parameter real fz_20  = 190e6   from (0:inf);
    parameter real cin_20 = 1.5e-12 from [0:inf);
    parameter real cc_20  = 90e-15  from [0:inf);
    parameter real cf_20  = 4e-12   from (0:inf);
    parameter real rsw_20 = 40      from [0:inf);

    // ---- 40 MHz mode (1 x) -------------------------------------------------
    parameter real a0_40  = 236     from (1:inf);
    parameter real fp1_40 = 4.8e6   from (0:inf);
    parameter real fp2_40 = 64e6    from (0:inf);
    parameter real fz_40  = 260e6   from (0:inf);
    parameter real cin_40 = 1.1e-12 from [0:inf);
    parameter real cc_40  = 100e-15 from [0:inf);
    parameter real cf_40  = 2e-12   from (0:inf);
    parameter real rsw_40 = 0       from [0:inf);

    // ---- OTA, every mode ---------------------------------------------------
    parameter real a3   = 0.01    from (0:inf);   // cubic coefficient of the output, vod - a3 vod^3 (1/V^2)
    parameter real vos  = 0       from (-inf:inf); // differential output offset at the reset code, DAC excluded (V)
    parameter real rsrc = 1e3     from (0:inf);   // source resistance per side that vos was read with (Ohm)
    parameter real vcm  = 0.6     from (0:inf);   // output common mode (V)
    parameter real ro   = 10      from (0:inf);   // output resistance per side (Ohm)
    parameter real rf   = 2e3     from (0:inf);   // feedback resistance per side (Ohm)

    // ---- DAC ---------------------------------------------------------------
    parameter real iu   = 0.77e-6 from [0:inf);   // unit current, sunk from inp when its bit is clear, else from inn (A)

    // ---- comparator --------------------------------------------------------
    parameter real vcos = 0       from (-inf:inf); // comparator offset, referred to v(outp, outn) (V)
    parameter real vtc  = 50e-6   from (0:inf);   // comparator tanh scale (V)

    // ---- supplies and logic inputs -----------------------------------------
    parameter real idd  = 1.7e-3  from [0:inf);   // supply current (A)
    parameter real rref = 50e3    from (0:inf);   // iref input to vss (Ohm)
    parameter real vtd  = 10e-3   from (0:inf);   // logic input threshold sharpness (V)

    real m10, m20, m40, high1, high0;
    real a0, fp1, fp2, fz, cin, cc, cf, rsw;
    real wp1, wp2, wz, vsat, vin, vod, code, vsup, bit5, bit4, bit3, bit2, bit1, bit0;

    analog begin
        vsup = V(vdd, vss);

        // mode weights: 1 x is 40 MHz, 0 1 is 20 MHz, 0 0 is 10 MHz
        high1 = 0.5 * (1 + tanh((V(bw1, vss) - vsup / 2) / vtd));
        high0 = 0.5 * (1 + tanh((V(bw0, vss) - vsup / 2) / vtd));
        m40   = high1;
        m20   = (1 - high1) * high0;
        m10   = (1 - high1) * (1 - high0);

        // the mode's parameters
        a0  = m10 * a0_10  + m20 * a0_20  + m40 * a0_40;
        fp1 = m10 * fp1_10 + m20 * fp1_20 + m40 * fp1_40;
        fp2 = m10 * fp2_10 + m20 * fp2_20 + m40 * fp2_40;
        fz  = m10 * fz_10  + m20 * fz_20  + m40 * fz_40;
        cin = m10 * cin_10 + m20 * cin_20 + m40 * cin_40;
        cc  = m10 * cc_10  + m20 * cc_20  + m40 * cc_40;
        cf  = m10 * cf_10  + m20 * cf_20  + m40 * cf_40;
        rsw = m10 * rsw_10 + m20 * rsw_20 + m40 * rsw_40;

        wp1  = `M_TWO_PI * fp1;
        wp2  = `M_TWO_PI * fp2;
        wz   = `M_TWO_PI * fz;
        vsat = 1 / sqrt(3 * a3);

        // input-referred offset that gives vos at the output with rsrc
        vin = V(inn, inp) + vos / (1 + rf / rsrc);

        // Gain with poles and feedforward zero. Every charge is written
        // whole, ddt(V / w), because a ddt() scaled by a variable that follows
        // the pins became an implicit equation that stalled transients.
        I(x1) <+ -a0 * vin + V(x1) + ddt(V(x1) / wp1);
        I(x2) <+ -(V(x1) + ddt(V(x1) / wz)) + V(x2) + ddt(V(x2) / wp2);

        // cubic: tanh's series has -u^3/3, so vsat sets a3
        vod = vsat * tanh(V(x2) / vsat);
        I(outp, vss) <+ (V(outp, vss) - vcm - vod / 2) / ro;
        I(outn, vss) <+ (V(outn, vss) - vcm + vod / 2) / ro;

        // input capacitance, and the OTA's own coupling from each input to
        // the output it drives, which lies across the feedback network
        I(inp, vss)  <+ ddt(cin * V(inp, vss));
        I(inn, vss)  <+ ddt(cin * V(inn, vss));
        I(inp, outp) <+ ddt(cc * V(inp, outp));
        I(inn, outn) <+ ddt(cc * V(inn, outn));

        // Feedback: Rf, and Cf through its switches. A mode change moves the
        // charge of the capacitance switched, on and off alike, where the
        // circuit's hold gates keep an opened capacitor's charge off the
        // summing node.
        I(inp, outp) <+ V(inp, outp) / rf;
        I(inn, outn) <+ V(inn, outn) / rf;
        I(inp, xfp)  <+ ddt(cf * V(inp, xfp));
        I(inn, xfn)  <+ ddt(cf * V(inn, xfn));
        V(swp) <+ rsw * I(swp);
        V(swn) <+ rsw * I(swn);

        // DAC: code from the bit levels, units steered between the inputs
        bit5 = 0.5 * (1 + tanh((V(d5, vss) - vsup / 2) / vtd));
        bit4 = 0.5 * (1 + tanh((V(d4, vss) - vsup / 2) / vtd));
        bit3 = 0.5 * (1 + tanh((V(d3, vss) - vsup / 2) / vtd));
        bit2 = 0.5 * (1 + tanh((V(d2, vss) - vsup / 2) / vtd));
        bit1 = 0.5 * (1 + tanh((V(d1, vss) - vsup / 2) / vtd));
        bit0 = 0.5 * (1 + tanh((V(d0, vss) - vsup / 2) / vtd));
        code = 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
        I(inp, vss) <+ iu * (63 - code);
        I(inn, vss) <+ iu * code;

        // comparator: continuous sign, q high when outp is above outn
        I(q, vss)  <+ (V(q, vss)  - vsup * 0.5 * (1 + tanh((V(outp, outn) - vcos) / vtc))) / 100;
        I(qb, vss) <+ (V(qb, vss) - vsup * 0.5 * (1 - tanh((V(outp, outn) - vcos) / vtc))) / 100;

        // supplies
        I(vdd, vss)  <+ idd;
        I(iref, vss) <+ V(iref, vss) / rref;
    end

endmodule
