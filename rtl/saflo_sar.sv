// ============================================================================
// saflo_sar.sv    SAR control logic: sequencer, register, code
// ============================================================================

`timescale 1ns/1ps

module saflo_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        col_hold,
    input  logic [3:0]  col_addr,
    input  logic        cmp,
    input  logic        rdy,
    output logic [15:0] sel,
    output logic        trk,
    output logic        top_reset,
    output logic [10:0] dac,
    output logic        cmp_clk,
    output logic [10:0] code,
    output logic [3:0]  code_col,
    output logic        code_valid,
    output logic        raw_bit,
    output logic        raw_frame
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // Reset parks the sequencer in c1, so the first conversion after reset
    // tracks column 0 and no code is strobed before it has finished.
    localparam logic [3:0] RESET_CYCLE = 4'd1;

    logic [3:0]  cycle;
    logic [3:0]  next_cycle;
    logic [10:0] trial;
    logic        decision;
    logic        applied;

    assign next_cycle = cycle + 4'd1;
    assign decision   = cmp & rdy;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cycle <= RESET_CYCLE;
        else          cycle <= next_cycle;

    // ------------------------------------------------------------------------
    // Inputs registered at c0
    // ------------------------------------------------------------------------

    logic [3:0] column;
    logic [3:0] next_column;
    logic       test_active;
    logic       forced;

    assign next_column = col_hold ? col_addr : column + 4'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            column      <= 4'd0;
            sel         <= 16'h0001;
            test_active <= 1'b0;
        end else if (next_cycle == 4'd0) begin
            column      <= next_column;
            sel         <= 16'h0001 << next_column;
            test_active <= test_mode;
        end

    // Calibration conversions force the decision on dac[6] to 0. They
    // alternate with normal ones on every conversion of a held column, and on
    // every scan frame otherwise, so each column gets both kinds. The first
    // conversion in test mode is a normal one.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            forced <= 1'b0;
        else if (next_cycle == 4'd0) begin
            if (!test_mode || !test_active)
                forced <= 1'b0;
            else if (col_hold || next_column == 4'd0)
                forced <= !forced;
        end

    // ------------------------------------------------------------------------
    // SAR register
    // ------------------------------------------------------------------------

    logic [10:0] result;
    logic [3:0]  result_column;

    assign applied = decision & !(forced & trial[6]);

    // The one-hot trial pointer is non-zero from c5 to c15. Each rising edge
    // after that latches the decision on the bit under test and sets the next.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trial         <= 11'd0;
            dac           <= 11'd0;
            result        <= 11'd0;
            result_column <= 4'd0;
        end else if (next_cycle == 4'd5) begin
            trial <= 11'b100_0000_0000;
            dac   <= 11'b100_0000_0000;
        end else if (trial[0]) begin
            trial         <= 11'd0;
            dac           <= 11'd0;
            result        <= (dac & ~trial) | (trial & {11{applied}});
            result_column <= column;
        end else if (trial != 11'd0) begin
            trial <= trial >> 1;
            dac   <= (dac & ~trial) | (trial & {11{applied}}) | (trial >> 1);
        end

    // ------------------------------------------------------------------------
    // Raw decision stream
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            raw_bit   <= 1'b0;
            raw_frame <= 1'b0;
        end else begin
            raw_bit   <= test_active & (trial != 11'd0) & applied;
            raw_frame <= test_active & trial[10];
        end

    // ------------------------------------------------------------------------
    // Code from nominal weights
    // ------------------------------------------------------------------------

    // Weights 512 to 32 are bits 10 to 6, 32r is bit 5, 16 to 1 are bits 4 to 0.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code       <= 11'd0;
            code_col   <= 4'd0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= next_cycle == 4'd1;
            if (next_cycle == 4'd1) begin
                code     <= {1'b0, result[10:6], 5'd0} + {5'd0, result[5], 5'd0}
                          + {6'd0, result[4:0]};
                code_col <= result_column;
            end
        end

    // ------------------------------------------------------------------------
    // Core timing strobes
    // ------------------------------------------------------------------------

    logic track_rise;
    logic track_fall;
    logic evaluate_rise;
    logic evaluate_fall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) top_reset <= 1'b0;
        else          top_reset <= next_cycle == 4'd0;

    // trk is the AND of a rising-edge flop (high in c0 to c4) and its copy on
    // the falling edge, so it rises at c0 falling and falls at c5 rising.
    // Only one input of the AND moves at any edge, which keeps it free of
    // glitches.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) track_rise <= 1'b1;
        else          track_rise <= next_cycle <= 4'd4;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) track_fall <= 1'b1;
        else          track_fall <= track_rise;

    assign trk = track_rise & track_fall;

    // cmp_clk is the XOR of a falling-edge flop, which toggles at each falling
    // edge from c5 to c15, and a rising-edge flop, which follows it at the
    // next rising edge. Again only one XOR input moves at any edge.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) evaluate_fall <= 1'b0;
        else          evaluate_fall <= evaluate_rise ^ (trial != 11'd0);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) evaluate_rise <= 1'b0;
        else          evaluate_rise <= evaluate_fall;

    assign cmp_clk = evaluate_rise ^ evaluate_fall;

endmodule
