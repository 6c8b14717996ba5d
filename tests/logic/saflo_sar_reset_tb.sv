// ============================================================================
// saflo_sar_reset_tb.sv    Reset test: unknown outputs of the SAR logic
// ============================================================================

`timescale 1ns/1ps

module saflo_sar_reset_tb;

    localparam real PERIOD = 97.66;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        test_mode = 1'b0;
    logic        col_hold = 1'b0;
    logic [3:0]  col_addr = 4'd0;
    logic        cmp;
    logic        rdy;
    logic [15:0] sel;
    logic        trk;
    logic        top_reset;
    logic [10:0] dac;
    logic        cmp_clk;
    logic [10:0] code;
    logic [3:0]  code_col;
    logic        code_valid;
    logic        raw_bit;
    logic        raw_frame;

    saflo_sar dut (.*);

    logic [47:0] outputs;
    logic [47:0] unknown = 48'd0;
    int          samples = 0;

    assign outputs = {sel, trk, top_reset, dac, cmp_clk, code, code_col, code_valid,
                      raw_bit, raw_frame};

    task automatic sample;
        for (int i = 0; i < 48; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        samples++;
    endtask

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------

    // The comparator is unknown until the first evaluation after reset, as
    // an uninitialised arbiter would be.
    integer seed = 7;

    always @(posedge cmp_clk) begin
        #5;
        cmp = $random(seed);
        rdy = 1'b1;
    end

    always @(negedge cmp_clk) begin
        #1.5;
        cmp = 1'b0;
        rdy = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always #(PERIOD / 2.0) clk = !clk;

    always @(clk) begin
        #1;
        sample();
    end

    initial begin
        cmp   = 1'bx;
        rdy   = 1'bx;
        rst_n = 1'b0;

        // Before any clock edge
        #1 sample();

        // Held for four cycles, released between edges
        repeat (4) @(posedge clk);
        #20 rst_n = 1'b1;

        // Two conversions, then two in test mode on a held column
        repeat (32) @(posedge clk);
        #20;
        test_mode = 1'b1;
        col_hold  = 1'b1;
        col_addr  = 4'd11;
        repeat (32) @(posedge clk);
        #20;

        // Bits are numbered as in the d_cosim output vector
        for (int i = 0; i < 48; i++)
            if (unknown[i]) $display("unknown output bit dout[%0d]", i);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
