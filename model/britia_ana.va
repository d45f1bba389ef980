// ----------------------------------------------------------------------------
// britia_ana.va: behavioural model of one britia channel
// ----------------------------------------------------------------------------
//
// Continuous-time only, for OpenVAF: no cross, timer, transition, idtmod or
// absdelay. The comparator is a steep tanh of the output difference and
// ignores clkc, so the logic reads the sign that the latch would hold.

`include "constants.vams"
`include "disciplines.vams"

module britia_ana(vdd, vss, iref, inp, inn, outp, outn,
                  d5, d4, d3, d2, d1, d0, clkc, q, qb);

    inout vdd, vss, iref, inp, inn, outp, outn;
    inout d5, d4, d3, d2, d1, d0, clkc, q, qb;
    electrical vdd, vss, iref, inp, inn, outp, outn;
    electrical d5, d4, d3, d2, d1, d0, clkc, q, qb;

    // first pole, then zero and second pole
    electrical x1, x2;

    // ---- OTA ---------------------------------------------------------------
    parameter real a0   = 236     from (1:inf);   // differential DC gain, loaded (V/V)
    parameter real fp1  = 3.3e6   from (0:inf);   // first pole (Hz)
    parameter real fp2  = 300e6   from (0:inf);   // second pole (Hz)
    parameter real fz   = 600e6   from (0:inf);   // feedforward zero (Hz)
    parameter real a3   = 0.01    from (0:inf);   // cubic coefficient of the output, vod - a3 vod^3 (1/V^2)
    parameter real vos  = 0       from (-inf:inf); // differential output offset at the reset code, DAC excluded (V)
    parameter real rsrc = 1e3     from (0:inf);   // source resistance per side that vos was read with (Ohm)
    parameter real vcm  = 0.6     from (0:inf);   // output common mode (V)
    parameter real ro   = 10      from (0:inf);   // output resistance per side (Ohm)
    parameter real cin  = 50e-15  from [0:inf);   // input capacitance per side (F)

    // ---- feedback network --------------------------------------------------
    parameter real rf   = 2e3     from (0:inf);   // feedback resistance per side (Ohm)
    parameter real cf   = 8e-12   from (0:inf);   // feedback capacitance per side (F)

    // ---- DAC ---------------------------------------------------------------
    parameter real iu   = 0.77e-6 from [0:inf);   // unit current, sunk from inp when its bit is clear, else from inn (A)

    // ---- comparator --------------------------------------------------------
    parameter real vcos = 0       from (-inf:inf); // comparator offset, referred to v(outp, outn) (V)
    parameter real vtc  = 50e-6   from (0:inf);   // comparator tanh scale (V)

    // ---- supplies ----------------------------------------------------------
    parameter real idd  = 1.7e-3  from [0:inf);   // supply current (A)
    parameter real rref = 50e3    from (0:inf);   // iref input to vss (Ohm)
    parameter real vtd  = 10e-3   from (0:inf);   // logic input threshold sharpness (V)

    real wp1, wp2, wz, vsat, vin, vod, code, vsup, bit5, bit4, bit3, bit2, bit1, bit0;

    analog begin
        wp1  = `M_TWO_PI * fp1;
        wp2  = `M_TWO_PI * fp2;
        wz   = `M_TWO_PI * fz;
        vsat = 1 / sqrt(3 * a3);
        vsup = V(vdd, vss);

        // input-referred offset that gives vos at the output with rsrc
        vin = V(inn, inp) + vos / (1 + rf / rsrc);

        // gain with poles and feedforward zero
        I(x1) <+ -a0 * vin + V(x1) + ddt(V(x1)) / wp1;
        I(x2) <+ -(V(x1) + ddt(V(x1)) / wz) + V(x2) + ddt(V(x2)) / wp2;

        // cubic: tanh's series has -u^3/3, so vsat sets a3
        vod = vsat * tanh(V(x2) / vsat);
        I(outp, vss) <+ (V(outp, vss) - vcm - vod / 2) / ro;
        I(outn, vss) <+ (V(outn, vss) - vcm + vod / 2) / ro;

        // input capacitance
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // feedback Rf || Cf
        I(inp, outp) <+ V(inp, outp) / rf + cf * ddt(V(inp, outp));
        I(inn, outn) <+ V(inn, outn) / rf + cf * ddt(V(inn, outn));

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
