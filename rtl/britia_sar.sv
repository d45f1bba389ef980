// ----------------------------------------------------------------------------
// britia_sar.sv: successive-approximation offset trim logic
// ----------------------------------------------------------------------------

module britia_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] dac,
    output logic       clkc,
    output logic       done
);

    logic [1:0] sync;
    logic       rs;
    logic       phase;  // 0 settling, 1 strobe
    logic [2:0] idx;
    logic [5:0] code;
    logic       en;

    // reset synchroniser
    assign rs = sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // trial, settle, strobe, decide
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            idx   <= 3'd5;
            code  <= 6'b100000;
            done  <= 1'b0;
        end else if (rs && !done) begin
            if (!phase) begin
                phase <= 1'b1;
            end else begin
                phase     <= 1'b0;
                code[idx] <= cmp;       // kept while outp > outn
                if (idx == 3'd0) begin
                    done <= 1'b1;
                end else begin
                    idx           <= idx - 3'd1;
                    code[idx - 1] <= 1'b1;
                end
            end
        end
    end

    // The strobe enable is a falling-edge flop, so it changes only while clk
    // is low and clkc = clk & en cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) en <= 1'b0;
        else        en <= rs && !done && !phase;
    end

    assign clkc = clk & en;
    assign dac  = code;

endmodule
