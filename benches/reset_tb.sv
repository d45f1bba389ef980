// ----------------------------------------------------------------------------
// reset_tb.sv: unknown outputs of britia_sar after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] dac;
    logic       clkc;
    logic       done;

    britia_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .dac   (dac),
        .clkc  (clkc),
        .done  (done)
    );

    logic [7:0] outputs;
    logic [7:0] unknown;
    integer     count;

    assign outputs = {done, clkc, dac};

    // Each bit is compared on its own: Icarus 13.0's $isunknown returns 1 for
    // any expression of known bits that is not a plain variable.
    task automatic check(input string label);
        for (int i = 0; i < 8; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("unknown: output bit %0d (%s) is %b", i, label, outputs[i]);
                unknown[i] = 1'b1;
            end
        end
    endtask

    initial begin
        clk     = 1'bx;
        rst_n   = 1'bx;
        cmp     = 1'bx;
        unknown = '0;

        // reset asserted, clock and comparator still unknown
        #20 rst_n = 1'b0;
        #10 check("reset, clk unknown");

        // clock running in reset, comparator still unknown
        clk = 1'b0;
        repeat (4) begin
            #49 clk = 1'b1;
            #1  check("reset, clk high");
            #49 clk = 1'b0;
            #1  check("reset, clk low");
        end

        count = 0;
        for (int i = 0; i < 8; i++)
            count += unknown[i];
        $display("reset_code = %b", dac);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
