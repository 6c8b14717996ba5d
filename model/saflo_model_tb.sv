// ============================================================================
// saflo_model_tb.sv    Converter model: SAR logic around the core model
// ============================================================================

`timescale 1ns/1ps

// Runs the unchanged saflo_sar on saflo_core_model and converts one input
// voltage per conversion, read from +inputs=FILE, on every column at once.
// Each result goes to stdout, and the raw record to +record=FILE, which test
// mode requires. In test mode the record takes the decisions off the raw
// stream; in normal mode, which has no stream, off the SAR register.
// The Verilator build takes clk from saflo_model_main.cpp, which toggles it
// every HALF_PERIOD as the clock below does in Icarus, because Verilator's
// timing scheduler spent a third of a ramp on the clock's delay.
`ifdef VERILATOR
module saflo_model_tb (input logic clk);
`else
module saflo_model_tb;
`endif

    localparam realtime HALF_PERIOD = 48.828125ns;

`ifndef VERILATOR
    logic        clk = 1'b0;
`endif
    logic        rst_n = 1'b0;
    logic        test_mode;
    logic        col_hold;
    logic [3:0]  col_addr;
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
    real         col [16];
    real         top;

    saflo_sar sar (.*);
    saflo_core_model core (.*);

`ifndef VERILATOR
    always #(HALF_PERIOD) clk = ~clk;
`endif

    // ------------------------------------------------------------------------
    // Options and inputs
    // ------------------------------------------------------------------------

    real    inputs [$];
    real    pending [$];
    int     trace;
    int     quiet;
    int     record;
    string  path;

    initial begin
        int  file;
        int  hold_value;
        int  test_value;
        int  address;
        real value;

        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "saflo_model_tb: +inputs=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "saflo_model_tb: cannot open %s", path);
        while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
        if (!$feof(file)) $fatal(1, "saflo_model_tb: %s holds a line that is not a voltage", path);
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "saflo_model_tb: %s holds no input", path);

        test_value = 0;
        hold_value = 0;
        address    = 0;
        void'($value$plusargs("test_mode=%d", test_value));
        void'($value$plusargs("col_hold=%d", hold_value));
        void'($value$plusargs("col_addr=%d", address));
        test_mode = test_value != 0;
        col_hold  = hold_value != 0;
        col_addr  = address[3:0];
        trace     = $test$plusargs("trace");
        quiet     = $test$plusargs("quiet");

        record = 0;
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0) $fatal(1, "saflo_model_tb: cannot write %s", path);
        end else if (test_mode)
            $fatal(1, "saflo_model_tb: +record=FILE is missing");

        foreach (col[i]) col[i] = 0.9;
        #300ns rst_n = 1'b1;
        next_input();
    end

    // Reset leaves the core tracking, so the first input is applied as reset
    // is released and every later one as tracking starts. Inputs run out
    // while the last conversion is still deciding.
    task automatic next_input();
        if (inputs.size() > 0) begin
            foreach (col[i]) col[i] = inputs[0];
            pending.push_back(inputs.pop_front());
        end
    endtask

    always @(posedge trk) if (rst_n) next_input();

    // ------------------------------------------------------------------------
    // Trial levels and top plate before each decision
    // ------------------------------------------------------------------------

    int conversions = 0;
    int decisions = 0;

    always @(posedge cmp_clk) begin
        decisions++;
        if (trace)
            $display("trial %0d %0d level = %0d top = %.9e threshold = %.9e", conversions + 1,
                     decisions, 512 * dac[10] + 256 * dac[9] + 128 * dac[8] + 64 * dac[7]
                     + 32 * dac[6] + 32 * dac[5] + 16 * dac[4] + 8 * dac[3] + 4 * dac[2]
                     + 2 * dac[1] + dac[0], top - 0.9, core.threshold);
    end

    // ------------------------------------------------------------------------
    // Raw stream and results
    // ------------------------------------------------------------------------

    logic [10:0] raw;
    int          raw_count = 0;
    logic [10:0] raw_done;
    int          raw_ready = 0;

    always @(negedge clk) begin
        if (raw_frame) begin
            raw       = 11'd0;
            raw_count = 0;
        end
        if (raw_frame || (raw_count > 0 && raw_count < 11)) begin
            raw[10 - raw_count] = raw_bit;
            raw_count++;
            if (raw_count == 11) begin
                raw_done  = raw;
                raw_ready = 1;
            end
        end
    end

    always @(posedge clk) begin
        if (code_valid) begin
            real vin;
            if (pending.size() == 0) $fatal(1, "saflo_model_tb: a code came with no conversion");
            vin = pending.pop_front();
            conversions++;
            decisions = 0;
            if (!quiet)
                $display("conversion %0d vin %.9f code %0d column %0d", conversions, vin, code, code_col);
            if (test_mode && raw_ready) begin
                $fdisplay(record, "conversion %0d vin %.9f code %0d raw %b", conversions, vin, code,
                          raw_done);
                raw_ready = 0;
            end else if (!test_mode && record != 0)
                $fdisplay(record, "conversion %0d vin %.9f code %0d raw %b", conversions, vin, code,
                          sar.result);
            if (pending.size() == 0 && inputs.size() == 0) begin
                if (record != 0) $fclose(record);
                $display("saflo_model_tb: %0d conversions", conversions);
                $finish;
            end
        end
    end

endmodule
