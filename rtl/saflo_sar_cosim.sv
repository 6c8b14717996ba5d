// ============================================================================
// saflo_sar_cosim.sv    SAR logic wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim lays each XSPICE port list across the ports in the order declared,
// first node to highest bit. The output is split at bit 32 because the Icarus
// shim (ivlng) passes one 32-bit word per port and hangs on a wider one. The
// node lists stay those of one 48-bit vector dout[47:0].
module saflo_sar_cosim (
    input  logic [9:0]  din,
    output logic [47:32] dout_high,
    output logic [31:0]  dout_low
);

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

    saflo_sar sar (
        .clk        (din[9]),
        .rst_n      (din[8]),
        .cmp        (din[7]),
        .rdy        (din[6]),
        .test_mode  (din[5]),
        .col_hold   (din[4]),
        .col_addr   (din[3:0]),
        .sel        (sel),
        .trk        (trk),
        .top_reset  (top_reset),
        .dac        (dac),
        .cmp_clk    (cmp_clk),
        .code       (code),
        .code_col   (code_col),
        .code_valid (code_valid),
        .raw_bit    (raw_bit),
        .raw_frame  (raw_frame)
    );

    assign {dout_high, dout_low} = {sel, trk, top_reset, dac, cmp_clk, code, code_col,
                                    code_valid, raw_bit, raw_frame};

endmodule
