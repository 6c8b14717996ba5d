// ============================================================================
// saflo_sar_tb.sv    Self-checking testbench of the SAR logic
// ============================================================================

`timescale 1ns/1ps

module saflo_sar_tb;

    localparam real PERIOD = 97.66;
    localparam real LSB_V  = 1.2 / 1024.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        test_mode = 1'b0;
    logic        col_hold = 1'b0;
    logic [3:0]  col_addr = 4'd0;
    logic        cmp = 1'b0;
    logic        rdy = 1'b0;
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

    always #(PERIOD / 2.0) clk = !clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Weights and reference conversion
    // ------------------------------------------------------------------------

    function automatic int weight(input int b);
        if (b == 5)      return 32;
        else if (b > 5)  return 1 << (b - 1);
        else             return 1 << b;
    endfunction

    function automatic int dac_level(input logic [10:0] bits);
        int level = 0;
        for (int b = 0; b <= 10; b++) if (bits[b]) level += weight(b);
        return level;
    endfunction

    function automatic int first_set(input logic [15:0] onehot);
        for (int i = 0; i < 16; i++) if (onehot[i]) return i;
        return -1;
    endfunction

    // Decision k (1 to 11) tests bit 11-k. Decisions 1 to 5 see the input
    // shifted by error, and undecided ones count as 0.
    function automatic logic [10:0] reference_bits(input real x, input real error,
                                                   input logic [11:1] undecided,
                                                   input bit forced);
        logic [10:0] bits = 11'd0;
        int          kept = 0;
        for (int k = 1; k <= 11; k++) begin
            int  b = 11 - k;
            real seen = (k <= 5) ? x + error : x;
            bit  d = (seen > kept + weight(b)) && !undecided[k];
            if (forced && b == 6) d = 1'b0;
            if (d) begin
                kept   += weight(b);
                bits[b] = 1'b1;
            end
        end
        return bits;
    endfunction

    function automatic real volts_to_lsb(input real v);
        return (v - 0.3) / LSB_V + 16.0;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator model and conversion records
    // ------------------------------------------------------------------------

    real         column_input[16];
    real         stimulus[$];
    real         early_error = 0.0;
    logic [11:1] undecided = 11'd0;
    bit          undecided_cmp = 1'b0;

    // Records are written at the sampling instant and read at code_valid.
    int          record_column[$];
    real         record_input[$];
    real         record_error[$];
    logic [11:1] record_undecided[$];
    bit          record_test[$];
    bit          record_forced[$];
    logic [10:0] record_bits[$];

    real         sampled;
    real         sampled_error;
    logic [11:1] sampled_undecided;
    int          decision_index = 0;

    // Expected state, updated at each c0
    int          expected_column = 0;
    bit          expected_test = 1'b0;
    bit          expected_forced = 1'b0;
    bit          previous_test = 1'b0;

    always @(negedge trk) if (rst_n) begin
        int column;
        column = first_set(sel);
        if (sel != 16'd1 << column) fail($sformatf("sel %h not one-hot at sampling", sel));
        if (column != expected_column)
            fail($sformatf("sampled column %0d, expected %0d", column, expected_column));
        sampled           = (stimulus.size() > 0) ? stimulus.pop_front() : column_input[column];
        sampled_error     = early_error;
        sampled_undecided = undecided;
        decision_index    = 0;
        record_column.push_back(column);
        record_input.push_back(sampled);
        record_error.push_back(sampled_error);
        record_undecided.push_back(sampled_undecided);
        record_test.push_back(expected_test);
        record_forced.push_back(expected_forced);
        record_bits.push_back(reference_bits(sampled, sampled_error, sampled_undecided,
                                             expected_forced));
    end

    always @(posedge cmp_clk) if (rst_n) begin
        int index;
        decision_index++;
        index = decision_index;
        #5;
        if (index <= 11 && sampled_undecided[index]) begin
            cmp = undecided_cmp;
            rdy = 1'b0;
        end else begin
            cmp = ((index <= 5) ? sampled + sampled_error : sampled) > dac_level(dac);
            rdy = 1'b1;
        end
    end

    // The arbiter holds its output 1.5 ns past the falling cmp_clk.
    always @(negedge cmp_clk) begin
        #1.5;
        cmp = 1'b0;
        rdy = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Raw stream collection
    // ------------------------------------------------------------------------

    logic [10:0] raw_word;
    int          raw_count = 0;
    logic [10:0] raw_frames[$];

    always @(posedge clk) begin
        #1;
        if (raw_frame) begin
            raw_word  = 11'd0;
            raw_count = 0;
        end
        if (raw_frame || (raw_count > 0 && raw_count < 11)) begin
            raw_word = {raw_word[9:0], raw_bit};
            raw_count++;
            if (raw_count == 11) raw_frames.push_back(raw_word);
        end
    end

    // ------------------------------------------------------------------------
    // Code checker
    // ------------------------------------------------------------------------

    int converted = 0;
    int last_decision_seen[2] = '{0, 0};
    int forced_seen = 0;
    int undecided_bites = 0;
    bit decision5_log[$];
    int forced_by_column[16];
    int normal_by_column[16];

    // Besides the reference, a conversion with no undecided or forced
    // decision and early errors within the 32 LSB of redundancy must give
    // the floor of its input.
    always @(negedge clk) if (code_valid && rst_n) begin
        int          column;
        int          expected;
        int          ideal;
        real         x;
        real         error;
        logic [11:1] undec;
        bit          test;
        bit          forced;
        logic [10:0] bits;
        logic [10:0] raw;
        if (record_column.size() == 0) fail("code_valid with no conversion recorded");
        else begin
            column   = record_column.pop_front();
            x        = record_input.pop_front();
            error    = record_error.pop_front();
            undec    = record_undecided.pop_front();
            test     = record_test.pop_front();
            forced   = record_forced.pop_front();
            bits     = record_bits.pop_front();
            expected = dac_level(bits);
            ideal    = (x < 0.0) ? 0 : (x >= 1055.0) ? 1055 : $floor(x);
            if (code !== expected[10:0] || code_col !== column[3:0])
                fail($sformatf("input %0.3f LSB column %0d: code %0d col %0d, expected %0d col %0d",
                               x, column, code, code_col, expected, column));
            if (undec == 11'd0 && !forced && error <= 0.0 && error > -32.0 && code !== ideal[10:0])
                fail($sformatf("input %0.3f LSB, early error %0.1f: code %0d, ideal %0d",
                               x, error, code, ideal));
            if (undec != 11'd0 && expected != ideal) undecided_bites++;
            last_decision_seen[bits[0]]++;
            if (forced) forced_seen++;
            if (test) begin
                if (forced) forced_by_column[column]++;
                else        normal_by_column[column]++;
                if (raw_frames.size() == 0) fail("test conversion without a raw frame");
                else begin
                    raw = raw_frames.pop_front();
                    if (raw !== bits) fail($sformatf("raw frame %b, expected %b", raw, bits));
                    decision5_log.push_back(raw[6]);
                end
            end
            converted++;
        end
    end

    // ------------------------------------------------------------------------
    // Cycle monitor
    // ------------------------------------------------------------------------

    int   cycle = -1;
    bit   monitor_on = 1'b0;
    logic edge_hold;
    logic edge_test;
    logic [3:0] edge_addr;
    logic [10:0] current_bits;

    function automatic logic [10:0] expected_dac(input int c);
        int b;
        if (c < 5) return 11'd0;
        b = 15 - c;
        return (current_bits & ~((11'd1 << (b + 1)) - 11'd1)) | (11'd1 << b);
    endfunction

    task automatic check_half(input bit second);
        logic expect_trk  = (cycle == 0 && second) || (cycle >= 1 && cycle <= 4);
        logic expect_eval = second && cycle >= 5;
        if (trk !== expect_trk)
            fail($sformatf("c%0d half %0d: trk %b", cycle, second, trk));
        if (top_reset !== (cycle == 0))
            fail($sformatf("c%0d half %0d: top_reset %b", cycle, second, top_reset));
        if (cmp_clk !== expect_eval)
            fail($sformatf("c%0d half %0d: cmp_clk %b", cycle, second, cmp_clk));
        if (code_valid !== (cycle == 1))
            fail($sformatf("c%0d half %0d: code_valid %b", cycle, second, code_valid));
        if (sel !== 16'd1 << expected_column)
            fail($sformatf("c%0d: sel %h, column %0d expected", cycle, sel, expected_column));
        if (dac !== expected_dac(cycle))
            fail($sformatf("c%0d: dac %b, expected %b", cycle, dac, expected_dac(cycle)));
        if (raw_frame !== (expected_test && cycle == 6))
            fail($sformatf("c%0d: raw_frame %b", cycle, raw_frame));
        if (raw_bit !== 1'b0 && (cycle >= 1 && cycle <= 5 || cycle >= 6 && !expected_test
                                  || cycle == 0 && !previous_test))
            fail($sformatf("c%0d: raw_bit high outside a test frame", cycle));
    endtask

    always @(posedge clk) begin
        edge_hold = col_hold;
        edge_addr = col_addr;
        edge_test = test_mode;
        #1;
        if (!monitor_on) cycle = -1;
        else begin
            if (cycle >= 0) cycle = (cycle + 1) % 16;
            else if (top_reset) cycle = 0;
            else if (code_valid) fail("code_valid before the first conversion ended");
            if (cycle == 0) begin
                if (!top_reset) fail("top_reset missing at c0");
                expected_column = edge_hold ? int'(edge_addr) : (expected_column + 1) % 16;
                previous_test   = expected_test;
                if (!edge_test || !expected_test) expected_forced = 1'b0;
                else if (edge_hold || expected_column == 0) expected_forced = !expected_forced;
                expected_test = edge_test;
            end
            if (cycle == 5) current_bits = record_bits[$];
            if (cycle >= 0) check_half(1'b0);
        end
    end

    always @(negedge clk) begin
        #1;
        if (monitor_on && cycle >= 0) check_half(1'b1);
    end

    // ------------------------------------------------------------------------
    // Edge placement and glitches
    // ------------------------------------------------------------------------

    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime trk_change = -1.0;
    realtime eval_change = -1.0;
    realtime track_rise_change = -2.0;
    realtime track_fall_change = -3.0;
    realtime evaluate_rise_change = -2.0;
    realtime evaluate_fall_change = -3.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(trk) if (monitor_on) begin
        if ($realtime == trk_change) fail("trk changed twice in one time step");
        if ($realtime != (trk ? last_fall : last_rise)) fail("trk moved off its clock edge");
        trk_change = $realtime;
    end

    always @(cmp_clk) if (monitor_on) begin
        if ($realtime == eval_change) fail("cmp_clk changed twice in one time step");
        if ($realtime != (cmp_clk ? last_fall : last_rise)) fail("cmp_clk moved off its clock edge");
        eval_change = $realtime;
    end

    always @(top_reset or code_valid or dac or sel or code or code_col or raw_bit or raw_frame)
        if (monitor_on && $realtime != last_rise) fail("registered output moved off a rising edge");

    // Both inputs of the trk AND and of the cmp_clk XOR must never move in
    // the same time step, or the gate could glitch.
    always @(dut.track_rise)    track_rise_change    = $realtime;
    always @(dut.track_fall)    track_fall_change    = $realtime;
    always @(dut.evaluate_rise) evaluate_rise_change = $realtime;
    always @(dut.evaluate_fall) evaluate_fall_change = $realtime;

    always @(posedge clk or negedge clk) if (monitor_on) begin
        realtime edge_time;
        edge_time = $realtime;
        #2;
        if (track_rise_change == edge_time && track_fall_change == edge_time)
            fail("both trk gate inputs moved together");
        if (evaluate_rise_change == edge_time && evaluate_fall_change == edge_time)
            fail("both cmp_clk gate inputs moved together");
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic wait_conversions(input int count);
        int target = converted + count;
        while (converted < target) @(negedge clk);
    endtask

    task automatic wait_cycle(input int c);
        @(negedge clk);
        while (cycle != c) @(negedge clk);
        #10;
    endtask

    task automatic drain;
        while (stimulus.size() > 0) @(negedge clk);
        wait_conversions(2);
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    integer seed = 12345;

    initial begin
        int n;

        for (int i = 0; i < 16; i++) column_input[i] = 40.3 + 64.0 * i + 0.25 * i;

        // Reset with the clock running, released between edges
        rst_n = 1'b0;
        #1;
        if (trk !== 1'b1 || cmp_clk !== 1'b0 || dac !== 11'd0 || sel !== 16'h0001)
            fail("reset state wrong before the first clock edge");
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        monitor_on = 1'b1;

        // Column scan
        wait_conversions(20);
        $display("scan: %0d conversions, failures %0d", converted, failures);

        // Every code of the span on a held column
        col_hold = 1'b1;
        col_addr = 4'd5;
        wait_conversions(2);
        for (int n = 0; n < 1056; n++) stimulus.push_back(n + 0.5);
        drain();
        $display("sweep: %0d conversions, failures %0d", converted, failures);

        // Near code edges, out of range, and the span ends in volts
        for (int i = 0; i < 100; i++) begin
            n = $unsigned($random(seed)) % 1055;
            stimulus.push_back(n + 0.02);
            stimulus.push_back(n + 0.98);
        end
        stimulus.push_back(-3.0);
        stimulus.push_back(1070.0);
        drain();
        begin
            int codes_at_ends[$];
            stimulus.push_back(volts_to_lsb(0.3 + 0.5 * LSB_V));
            stimulus.push_back(volts_to_lsb(1.5 + 0.5 * LSB_V));
            @(posedge code_valid); @(negedge clk); codes_at_ends.push_back(code);
            @(posedge code_valid); @(negedge clk); codes_at_ends.push_back(code);
            if (codes_at_ends[0] != 16 || codes_at_ends[1] != 1040)
                fail($sformatf("span ends read %0d and %0d, expected 16 and 1040",
                               codes_at_ends[0], codes_at_ends[1]));
        end
        drain();
        $display("edges and range: %0d conversions, failures %0d", converted, failures);

        // Early decisions up to 20 LSB low must be absorbed by 32r
        early_error = -20.0;
        for (int i = 0; i < 200; i++) begin
            stimulus.push_back(($unsigned($random(seed)) % 105500) / 100.0 + 0.005);
        end
        drain();
        early_error = 0.0;
        wait_conversions(2);
        $display("redundancy: %0d conversions, failures %0d", converted, failures);

        // Decisions without rdy count as 0 even with cmp high
        undecided_cmp = 1'b1;
        undecided     = 11'b000_0010_0100;
        for (int i = 0; i < 50; i++) begin
            stimulus.push_back(($unsigned($random(seed)) % 105500) / 100.0 + 0.005);
        end
        stimulus.push_back(1055.5);
        drain();
        undecided     = 11'd0;
        undecided_cmp = 1'b0;
        wait_conversions(2);
        if (undecided_bites == 0) fail("undecided decisions never changed a code");
        $display("undecided: %0d conversions, failures %0d", converted, failures);

        // Inputs change in mid-conversion and act on the next one
        col_addr = 4'd9;
        wait_conversions(2);
        wait_cycle(8);
        col_addr  = 4'd3;
        test_mode = 1'b1;
        wait_cycle(2);
        wait_cycle(12);
        col_hold = 1'b0;
        wait_conversions(3);
        test_mode = 1'b0;
        col_hold  = 1'b1;
        wait_conversions(3);
        $display("registered inputs: %0d conversions, failures %0d", converted, failures);

        // Test mode on a held column: decision 5 alternates 1, 0, 1 ...
        col_addr = 4'd2;
        column_input[2] = 1000.5;
        wait_conversions(3);
        decision5_log.delete();
        test_mode = 1'b1;
        wait_conversions(10);
        test_mode = 1'b0;
        wait_conversions(3);
        if (decision5_log.size() < 8) fail("too few test conversions on the held column");
        foreach (decision5_log[i])
            if (decision5_log[i] !== !(i % 2))
                fail($sformatf("test conversion %0d: decision 5 read %b", i, decision5_log[i]));

        // Test mode while scanning: every column gets both kinds
        for (int i = 0; i < 16; i++) begin
            column_input[i]     = 1000.45 - 0.3 * i;
            forced_by_column[i] = 0;
            normal_by_column[i] = 0;
        end
        col_hold  = 1'b0;
        test_mode = 1'b1;
        wait_conversions(40);
        test_mode = 1'b0;
        wait_conversions(3);
        for (int i = 0; i < 16; i++)
            if (forced_by_column[i] == 0 || normal_by_column[i] == 0)
                fail($sformatf("column %0d: %0d forced, %0d normal test conversions",
                               i, forced_by_column[i], normal_by_column[i]));
        $display("test mode: %0d conversions, %0d forced, failures %0d",
                 converted, forced_seen, failures);

        // Reset during an evaluation
        wait_cycle(9);
        monitor_on = 1'b0;
        rst_n = 1'b0;
        #1;
        if (trk !== 1'b1 || cmp_clk !== 1'b0 || dac !== 11'd0 || sel !== 16'h0001
            || top_reset !== 1'b0 || code_valid !== 1'b0 || raw_bit !== 1'b0 || raw_frame !== 1'b0)
            fail("outputs not in their reset state");
        record_column.delete(); record_input.delete(); record_error.delete();
        record_undecided.delete(); record_test.delete(); record_forced.delete();
        record_bits.delete(); raw_frames.delete(); stimulus.delete();
        expected_column = 0; expected_test = 1'b0; expected_forced = 1'b0;
        repeat (5) @(posedge clk);
        if (trk !== 1'b1 || cmp_clk !== 1'b0 || dac !== 11'd0) fail("reset state not held");
        #30 rst_n = 1'b1;
        monitor_on = 1'b1;
        wait_conversions(3);
        $display("reset in evaluation: %0d conversions, failures %0d", converted, failures);

        if (last_decision_seen[0] < 100 || last_decision_seen[1] < 100)
            fail($sformatf("decision 11 coverage: %0d zeros, %0d ones",
                           last_decision_seen[0], last_decision_seen[1]));
        $display("conversions = %0d", converted);
        $display("decision11_zero = %0d", last_decision_seen[0]);
        $display("decision11_one = %0d", last_decision_seen[1]);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "saflo_sar_tb failed");
        $finish;
    end

    initial begin
        #20ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $fatal(1, "saflo_sar_tb timed out");
    end

endmodule
