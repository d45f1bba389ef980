// ----------------------------------------------------------------------------
// britia_sar_cosim.v: britia_sar for d_cosim, one vector each way
// ----------------------------------------------------------------------------

// ngspice's vlnggen reorders scalar ports, hence one vector each way. On the
// d_cosim instance the first node of a vector is its highest bit, so the
// nodes are written [clk rst_n cmp] and [done clkc d5 d4 d3 d2 d1 d0].
module britia_sar_cosim (
    input  [2:0] i,
    output [7:0] o
);
    wire [5:0] dac;
    wire       clkc;
    wire       done;

    britia_sar u_sar (
        .clk   (i[2]),
        .rst_n (i[1]),
        .cmp   (i[0]),
        .dac   (dac),
        .clkc  (clkc),
        .done  (done)
    );

    assign o = {done, clkc, dac};
endmodule
