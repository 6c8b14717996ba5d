// ============================================================================
// saflo_logic_bench.sv    Self-checking bench of the SAR logic on the model
// ============================================================================

`timescale 1ns/1ps

// A condition that is X counts as failed.
`define CHECK(condition, message) \
    begin checks++; if ((condition) !== 1'b1) failed($sformatf message); end

module saflo_logic_bench;

    localparam realtime HALF_PERIOD = 48.828125ns;
    localparam realtime QUARTER     = 24.4140625ns;
    localparam realtime DRIVE_DELAY = 12ns;
    localparam real     VREFP       = 1.5;
    localparam real     VREFN       = 0.3;
    localparam real     LSB_V       = 1.2 / 1024.0;
    localparam real     TIE_V       = 2e-6;
    localparam int      FULL_CODE   = 1055;
    localparam int      SYNC_EDGES  = 12;
    localparam int      CYCLE_LIMIT = 100000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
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
    real         col [16];
    real         top;

    saflo_sar        sar  (.*);
    saflo_core_model core (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;
    int printed  = 200;

    task automatic failed(input string message);
        failures++;
        if (failures <= printed) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Weights, from the same plusargs as the model
    // ------------------------------------------------------------------------

    // Capacitances in fF by dac bit; bit 5 holds both halves of 32r
    real   cap_of_bit [11];
    real   half_p;
    real   half_n;
    real   term;
    real   sampled;
    real   offset_v;
    bit    nominal;
    string run_name;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "saflo_logic_bench: plusarg +%s is missing", name);
        return value;
    endfunction

    function automatic int weight(input int b);
        return b == 5 ? 32 : b > 5 ? 1 << (b - 1) : 1 << b;
    endfunction

    function automatic int nominal_code(input logic [10:0] bits);
        int sum;
        sum = 0;
        for (int b = 0; b < 11; b++)
            if (bits[b]) sum += weight(b);
        return sum;
    endfunction

    function automatic bit near(input real value, input real target);
        return value - target < 1e-9 * target && target - value < 1e-9 * target;
    endfunction

    task automatic read_weights();
        real unit;
        bit  exact;

        for (int b = 0; b < 11; b++)
            if (b != 5) cap_of_bit[b] = required($sformatf("cap_%0d", weight(b)));
        half_p        = required("cap_32rp");
        half_n        = required("cap_32rn");
        term          = required("cap_term");
        offset_v      = required("offset_mv") * 1e-3;
        cap_of_bit[5] = half_p + half_n;
        sampled       = term;
        for (int b = 0; b < 11; b++)
            if (b != 5) sampled += cap_of_bit[b];

        // Codes are judged against floor(x) + 16 only on the nominal array
        if (nominal) begin
            unit  = cap_of_bit[1];
            exact = near(term, unit / 2.0) && near(half_p, 8.0 * unit)
                    && near(half_n, 8.0 * unit) && offset_v == 0.0;
            for (int b = 0; b < 11; b++)
                if (b != 5 && !near(cap_of_bit[b], unit * weight(b) / 2.0)) exact = 0;
            if (!exact)
                $fatal(1, "saflo_logic_bench: +nominal is given but the weights or offset are not nominal");
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference conversion
    // ------------------------------------------------------------------------

    // Input voltage at which the noiseless model's decision on a DAC word
    // changes, from the charge on the top plate
    function automatic real trial_level(input logic [10:0] word);
        real charge;
        charge = word[5] ? half_n : -half_p;
        for (int b = 0; b < 11; b++)
            if (b != 5 && word[b]) charge += cap_of_bit[b];
        return VREFN + (VREFP - VREFN) * charge / sampled + offset_v;
    endfunction

    // Bit by bit, an input above the trial level decides 1. A forced
    // conversion applies 0 on bit 6 whatever the decision.
    task automatic reference(input real vin, input bit forcing, output logic [10:0] decided,
                             output logic [10:0] applied, output real margin);
        real level;
        decided = 11'd0;
        applied = 11'd0;
        margin  = 1.0;
        for (int b = 10; b >= 0; b--) begin
            level      = trial_level(applied | (11'd1 << b));
            decided[b] = vin > level;
            applied[b] = decided[b] && !(forcing && b == 6);
            if (vin - level < margin && level - vin < margin)
                margin = vin > level ? vin - level : level - vin;
        end
    endtask

    function automatic int ideal_code(input real vin);
        int value;
        value = $rtoi($floor((vin - VREFN) / LSB_V)) + 16;
        return value < 0 ? 0 : value > FULL_CODE ? FULL_CODE : value;
    endfunction

    // ------------------------------------------------------------------------
    // Input lists
    // ------------------------------------------------------------------------

    real centres [$];
    real full_range [$];
    real needs_32 [$];
    real sweep [$];

    // Inputs within TIE_V of a trial level are moved off it, so that rounding
    // in the model cannot flip a decision. On the nominal array a code centre
    // sits 0.5 LSB from every level and never moves.
    task automatic nudge(inout real vin);
        logic [10:0] decided;
        logic [10:0] applied;
        real         margin_normal;
        real         margin_forced;
        int          moves;
        moves = 0;
        reference(vin, 1'b0, decided, applied, margin_normal);
        reference(vin, 1'b1, decided, applied, margin_forced);
        while ((margin_normal < TIE_V || margin_forced < TIE_V) && moves < 10) begin
            vin += 2.5 * TIE_V;
            moves++;
            reference(vin, 1'b0, decided, applied, margin_normal);
            reference(vin, 1'b1, decided, applied, margin_forced);
        end
    endtask

    task automatic add_input(input real vin);
        nudge(vin);
        full_range.push_back(vin);
    endtask

    // Nominal weights: every code centre from x = -16.5 to 1040.5 and the two
    // ends, in a stride order. Other weights: a golden-ratio spread over the
    // same span.
    task automatic build_inputs();
        logic [10:0] decided;
        logic [10:0] applied;
        real         margin;
        int          count;

        centres.push_back(0.28);
        for (int k = -17; k <= 1040; k++) centres.push_back(VREFN + (k + 0.5) * LSB_V);
        centres.push_back(1.52);
        count = centres.size();

        for (int i = 0; i < count; i++)
            if (nominal)
                add_input(centres[(i * 389) % count]);
            else if (i < 2)
                add_input(i == 0 ? 0.28 : 1.52);
            else
                add_input(0.28 + 1.24 * ((i + 0.5) * 0.6180339887498949
                                         - $floor((i + 0.5) * 0.6180339887498949)));

        // every third input whose normal conversion takes the 32 bank
        for (int i = 0; i < full_range.size(); i += 3) begin
            reference(full_range[i], 1'b0, decided, applied, margin);
            if (applied[6]) needs_32.push_back(full_range[i]);
        end
    endtask

    task automatic load_sweep(input bit only_32);
        sweep.delete();
        if (only_32) foreach (needs_32[i]) sweep.push_back(needs_32[i]);
        else         foreach (full_range[i]) sweep.push_back(full_range[i]);
    endtask

    // ------------------------------------------------------------------------
    // Time base and expected state
    // ------------------------------------------------------------------------

    // counts for the summary and the coverage checks
    int        conversions        = 0;
    int        test_conversions   = 0;
    int        forced_conversions = 0;
    int        compensated        = 0;
    int        saturated          = 0;
    int        first_test_32      = 0;
    int        held_conversions   = 0;
    int        last_zero          = 0;
    int        last_one           = 0;
    int        off_nominal        = 0;
    int        resets             = 0;
    int        shared_inputs      = 0;
    int        after_reset_checks = 0;
    bit [15:0] scan_columns       = 16'd0;
    bit        scan_codes [1056];
    bit        held_codes [1056];

    // phase is the cycle of the conversion, or -1 from reset until trk falls
    int   phase = -1;
    int   cycles = 0;
    int   release_edges = 0;
    bit   in_reset = 1'b1;
    event cycle_start;

    // registered at c0
    int column      = 0;
    bit test_on     = 1'b0;
    bit forced      = 1'b0;
    bit hold_on     = 1'b0;
    bit first_test  = 1'b0;
    bit after_reset = 1'b1;

    // conversion in progress, from the sampling instant
    bit          sampled_ok = 1'b0;
    bit          sampled_after_reset;
    real         vin;
    logic [10:0] decided;
    logic [10:0] applied;
    logic [10:0] normal;
    logic [10:0] model_word;

    // finished conversion, strobed at c1
    bit          done_ok = 1'b0;
    int          done_column;
    bit          done_test;
    bit          done_forced;
    bit          done_hold;
    bit          done_first_test;
    bit          done_after_reset;
    real         done_vin;
    logic [10:0] done_applied;
    logic [10:0] done_normal;
    logic [10:0] done_model;

    // raw record and strobe interval
    logic [10:0] raw_word;
    int          raw_count  = 0;
    bit          raw_ready  = 1'b0;
    int          last_valid = -1;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "saflo_logic_bench: the schedule did not end within %0d cycles", CYCLE_LIMIT);
        if (phase >= 0) begin
            phase = (phase + 1) % 16;
            if (phase >= 6 || phase == 0) latch_decision();
            if (phase == 0) start_conversion();
            if (phase == 5) sample_input();
        end else if (!in_reset) begin
            release_edges++;
            if (release_edges > SYNC_EDGES) begin
                `CHECK(1'b0, ("trk has not fallen %0d cycles after reset was released", SYNC_EDGES))
                phase = 5;
                sample_input();
            end
        end
        -> cycle_start;
    end

    // The first sampling instant after reset locks the time base.
    always @(negedge trk)
        if (phase < 0 && !in_reset) begin
            phase = 5;
            sample_input();
        end

    always @(negedge rst_n) begin
        in_reset    = 1'b1;
        phase       = -1;
        sampled_ok  = 1'b0;
        done_ok     = 1'b0;
        column      = 0;
        test_on     = 1'b0;
        forced      = 1'b0;
        hold_on     = 1'b0;
        first_test  = 1'b0;
        after_reset = 1'b1;
        raw_count   = 0;
        raw_ready   = 1'b0;
        last_valid  = -1;
    end

    always @(posedge rst_n) begin
        in_reset      = 1'b0;
        release_edges = 0;
    end

    // The decision on the bit under test is latched at this edge, while the
    // arbiter still holds it after cmp_clk has fallen.
    task automatic latch_decision();
        int b;
        if (!sampled_ok) return;
        b = phase == 0 ? 0 : 16 - phase;
        model_word[b] = cmp;
        `CHECK(rdy === 1'b1, ("column %0d, decision on bit %0d: rdy is %b at the latching edge, expected 1",
                              column, b, rdy))
        `CHECK(cmp === decided[b], ("column %0d at %.6f V, decision on bit %0d: the model gave %b, expected %b",
                                    column, vin, b, cmp, decided[b]))
    endtask

    // Column, test mode and forcing follow the inputs present at the c0 edge.
    // A held column alternates forced and normal conversions, a scan
    // alternates per frame, and the first conversion in test mode is normal.
    task automatic start_conversion();
        int next_column;

        done_ok          = sampled_ok;
        done_column      = column;
        done_test        = test_on;
        done_forced      = forced;
        done_hold        = hold_on;
        done_first_test  = first_test;
        done_after_reset = sampled_after_reset;
        done_vin         = vin;
        done_applied     = applied;
        done_normal      = normal;
        done_model       = model_word;
        sampled_ok       = 1'b0;

        next_column = col_hold ? int'(col_addr) : (column + 1) % 16;
        if (!test_mode || !test_on)              forced = 1'b0;
        else if (col_hold || next_column == 0) forced = !forced;
        first_test = test_mode && !test_on;
        test_on    = test_mode;
        hold_on    = col_hold;
        column     = next_column;
    endtask

    task automatic sample_input();
        logic [10:0] unused;
        real         margin;
        sampled_ok          = 1'b1;
        sampled_after_reset = after_reset;
        after_reset         = 1'b0;
        vin                 = col[column];
        foreach (col[i])
            if (i != column && ideal_code(col[i]) == ideal_code(vin)) shared_inputs++;
        model_word          = 11'd0;
        reference(vin, forced, decided, applied, margin);
        reference(vin, 1'b0, unused, normal, margin);
    endtask

    // ------------------------------------------------------------------------
    // Outputs, a quarter cycle after every clock edge
    // ------------------------------------------------------------------------

    function automatic string cycle_name(input bit falling);
        if (phase < 0 && in_reset) return "reset";
        if (phase < 0)             return "the wait after reset";
        if (falling) return $sformatf("c%0d falling half", phase);
        return $sformatf("c%0d rising half", phase);
    endfunction

    always @(clk) begin
        #(QUARTER);
        check_outputs(!clk);
    end

    task automatic check_outputs(input bit falling);
        logic        trk_expected;
        logic        cmp_clk_expected;
        logic        top_reset_expected;
        logic        valid_expected;
        logic        frame_expected;
        logic        raw_expected;
        logic [10:0] dac_expected;
        logic [15:0] sel_expected;
        int          b;
        string       where;

        where              = cycle_name(falling);
        trk_expected       = 1'b1;
        cmp_clk_expected   = 1'b0;
        top_reset_expected = 1'b0;
        valid_expected     = 1'b0;
        frame_expected     = 1'b0;
        raw_expected       = 1'b0;
        dac_expected       = 11'd0;
        sel_expected       = 16'd1;

        if (phase >= 0) begin
            trk_expected       = (phase >= 1 && phase <= 4) || (phase == 0 && falling);
            cmp_clk_expected   = falling && phase >= 5;
            top_reset_expected = phase == 0;
            valid_expected     = phase == 1 && done_ok;
            frame_expected     = phase == 6 && test_on;
            sel_expected       = 16'd1 << column;
            if (phase >= 5) begin
                b            = 15 - phase;
                dac_expected = (applied & (11'h7ff << (b + 1))) | (11'd1 << b);
            end
            if (phase >= 6) raw_expected = test_on && applied[16 - phase];
            if (phase == 0) raw_expected = done_ok && done_test && done_applied[0];
        end

        `CHECK(trk === trk_expected, ("trk is %b in %s, expected %b", trk, where, trk_expected))
        `CHECK(cmp_clk === cmp_clk_expected,
               ("cmp_clk is %b in %s, expected %b", cmp_clk, where, cmp_clk_expected))
        `CHECK(top_reset === top_reset_expected,
               ("top_reset is %b in %s, expected %b", top_reset, where, top_reset_expected))
        `CHECK(dac === dac_expected, ("dac is %b in %s, expected %b", dac, where, dac_expected))
        `CHECK(sel === sel_expected, ("sel is %h in %s, expected %h", sel, where, sel_expected))
        `CHECK(code_valid === valid_expected,
               ("code_valid is %b in %s, expected %b", code_valid, where, valid_expected))
        `CHECK(raw_frame === frame_expected,
               ("raw_frame is %b in %s, expected %b", raw_frame, where, frame_expected))
        `CHECK(raw_bit === raw_expected, ("raw_bit is %b in %s, expected %b", raw_bit, where, raw_expected))

        // Code and column, in both halves of c1
        if (valid_expected) begin
            `CHECK(code === nominal_code(done_applied),
                   ("column %0d at %.6f V: code %0d in %s, expected %0d from the reference SAR",
                    done_column, done_vin, code, where, nominal_code(done_applied)))
            `CHECK(code_col === done_column,
                   ("code_col is %0d in %s, expected %0d", code_col, where, done_column))
        end

        // Raw record in time order, from the frame on
        if (!falling) begin
            if (raw_frame === 1'b1) begin
                raw_word  = 11'd0;
                raw_count = 0;
            end
            if (raw_frame === 1'b1 || (raw_count > 0 && raw_count < 11)) begin
                raw_word[10 - raw_count] = raw_bit;
                raw_count++;
                if (raw_count == 11) raw_ready = 1'b1;
            end
            if (valid_expected) judge_conversion();
        end
    endtask

    // ------------------------------------------------------------------------
    // Finished conversions
    // ------------------------------------------------------------------------

    task automatic judge_conversion();
        int          expected;
        int          saturation;
        logic [10:0] model_applied;
        string       note;

        conversions++;
        expected = nominal_code(done_applied);

        if (nominal && !(done_forced && done_normal[6]))
            `CHECK(code === ideal_code(done_vin),
                   ("column %0d at %.6f V (x = %.3f LSB): code %0d, expected floor(x) + 16 = %0d",
                    done_column, done_vin, (done_vin - VREFN) / LSB_V, code, ideal_code(done_vin)))

        // A forced conversion of an input that needs the 32 bank is made up by
        // 32r or saturates with 32r to 1 all set.
        if (nominal && done_forced && done_normal[6]) begin
            saturation = nominal_code(done_normal & 11'h780) + 63;
            `CHECK(code === nominal_code(done_normal) || code === saturation,
                   ("forced conversion of column %0d at %.6f V: code %0d, expected %0d (made up) or %0d (saturated)",
                    done_column, done_vin, code, nominal_code(done_normal), saturation))
            if (expected == nominal_code(done_normal)) compensated++;
            else                                     saturated++;
        end

        if (done_test) begin
            model_applied = done_forced ? done_model & ~11'h040 : done_model;
            note          = "";
            if (done_forced) note = " (forced)";
            test_conversions++;
            if (done_forced) forced_conversions++;
            if (done_first_test && done_normal[6]) first_test_32++;
            `CHECK(raw_ready && raw_word === done_applied,
                   ("column %0d at %.6f V%s: raw bits %b, expected %b", done_column, done_vin, note,
                    raw_ready ? raw_word : 11'bx, done_applied))
            `CHECK(raw_ready && raw_word === model_applied,
                   ("column %0d%s: raw bits %b, the model decided %b", done_column, note,
                    raw_ready ? raw_word : 11'bx, done_model))
            `CHECK(raw_ready && nominal_code(raw_word) === int'(code),
                   ("column %0d: the raw bits %b sum to %0d, the code is %0d", done_column,
                    raw_ready ? raw_word : 11'bx, nominal_code(raw_word), code))
        end else
            `CHECK(!raw_ready, ("column %0d: a raw record came with a conversion outside test mode", done_column))
        raw_ready = 1'b0;

        if (done_applied[0]) last_one++;
        else                 last_zero++;
        if (done_hold)       held_conversions++;
        else                 scan_columns[done_column] = 1'b1;
        if (done_after_reset) begin
            after_reset_checks++;
            `CHECK(done_column == 0, ("the first conversion after reset was column %0d, expected 0", done_column))
        end
        if (!done_forced && expected != ideal_code(done_vin)) off_nominal++;
        if (!done_forced) begin
            if (done_hold) held_codes[ideal_code(done_vin)] = 1'b1;
            else           scan_codes[ideal_code(done_vin)] = 1'b1;
        end
    endtask

    // Strobes 16 cycles apart, except across a reset
    always @(posedge code_valid) begin
        if (last_valid >= 0)
            `CHECK(cycles - last_valid == 16,
                   ("code_valid came %0d cycles after the previous one, expected 16", cycles - last_valid))
        last_valid = cycles;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    bit          base_test = 1'b0;
    bit          base_hold = 1'b0;
    int          driven    = 0;
    int unsigned random_state = 32'h2F6B_1D35;

    function automatic int next_random(input int range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    // Returns DRIVE_DELAY after the rising edge that starts cycle p, so that
    // no input moves on an edge.
    task automatic at_phase(input int p);
        do @(cycle_start); while (phase != p);
        #(DRIVE_DELAY);
    endtask

    function automatic int holder(input real value, input int target);
        foreach (col[i])
            if (i != target && ideal_code(col[i]) == ideal_code(value)) return i;
        return -1;
    endfunction

    // No two columns hold inputs of the same code, so that a wrong column
    // never reads right. A scan defers an input that another column holds;
    // a held column takes it and the other column gets the held one's last
    // input.
    task automatic next_input(input int target, input bit hold);
        real value;
        int  other;
        if (sweep.size() == 0) return;
        if (!hold)
            for (int tries = 0; tries < sweep.size() && holder(sweep[0], target) >= 0; tries++)
                sweep.push_back(sweep.pop_front());
        value = sweep.pop_front();
        other = holder(value, target);
        if (other >= 0) col[other] = col[target];
        col[target] = value;
    endtask

    // Each column takes the next input just after it has been sampled.
    always @(cycle_start) begin
        #(DRIVE_DELAY);
        if (phase == 5) next_input(column, hold_on);
    end

    // Pulses on test_mode and col_hold, and col_addr in a scan, all between
    // two c0 edges, which must change nothing
    always @(cycle_start) begin
        #(DRIVE_DELAY);
        if (rst_n && phase >= 0) begin
            if (phase == 0) driven++;
            case (phase)
                3:       if (driven % 7 == 3) test_mode = !base_test;
                7:       if (driven % 5 == 1) col_hold = !base_hold;
                11:      if (!base_hold) col_addr = next_random(16);
                12:      test_mode = base_test;
                14:      col_hold = base_hold;
                default: ;
            endcase
        end
    end

    task automatic preload(input bit hold, input int address);
        if (hold) next_input(address, 1'b1);
        else      foreach (col[i]) next_input(i, 1'b0);
    endtask

    // Modes change in c9, in the middle of the decisions, so they must act
    // from the next conversion. A held segment moves col_addr every step
    // conversions, and the input just given to the old address goes with it.
    task automatic segment(input bit test, input bit hold, input int address, input int count,
                           input int step);
        int  moved;
        real value;
        at_phase(9);
        base_test = test;
        base_hold = hold;
        test_mode = test;
        col_hold  = hold;
        col_addr  = address;
        preload(hold, address);
        for (int n = 1; n <= count; n++) begin
            at_phase(9);
            if (hold && step > 0 && n % step == 0) begin
                moved         = next_random(16);
                value         = col[moved];
                col[moved]    = col[col_addr];
                col[col_addr] = value;
                col_addr      = moved;
            end
        end
    endtask

    task automatic reset_at(input int p, input int length);
        at_phase(p);
        rst_n = 1'b0;
        resets++;
        repeat (length) @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    initial begin
        int missing_scan;
        int missing_held;

        if (!$value$plusargs("run=%s", run_name)) $fatal(1, "saflo_logic_bench: +run=NAME is missing");
        nominal = $test$plusargs("nominal");
        void'($value$plusargs("printed=%d", printed));
        read_weights();
        build_inputs();
        foreach (col[i]) begin
            col[i] = VREFN + (100 + 61 * i + 0.5) * LSB_V;
            nudge(col[i]);
        end

        // power-up reset
        repeat (3) @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        resets++;

        // every input in a scan, then on held columns
        load_sweep(1'b0);
        segment(1'b0, 1'b0, 0, full_range.size() + 16, 0);
        load_sweep(1'b0);
        segment(1'b0, 1'b1, 9, full_range.size() + 2, 97);

        // test mode held and scanned, left and entered again
        load_sweep(1'b1);
        segment(1'b1, 1'b1, 5, needs_32.size() / 2, 31);
        segment(1'b1, 1'b0, 0, 12 * 16, 0);
        segment(1'b0, 1'b0, 0, 40, 0);
        load_sweep(1'b1);
        segment(1'b1, 1'b0, 0, 48, 0);
        segment(1'b1, 1'b1, 7, 6, 0);

        // resets in the decisions and in tracking
        reset_at(10, 37);
        segment(1'b1, 1'b1, 7, 10, 0);
        segment(1'b0, 1'b0, 0, 5, 0);
        reset_at(13, 20);
        segment(1'b0, 1'b0, 0, 20, 0);
        load_sweep(1'b1);
        segment(1'b1, 1'b0, 0, 20, 0);
        reset_at(2, 9);
        segment(1'b1, 1'b0, 0, 40, 0);
        repeat (2) at_phase(9);

        // coverage of the run
        `CHECK(conversions > 0, ("no conversion was judged"))
        `CHECK(last_zero > 0 && last_one > 0,
               ("last decision 0 in %0d and 1 in %0d conversions, expected both", last_zero, last_one))
        `CHECK(test_conversions > 0 && forced_conversions > 0,
               ("%0d test-mode conversions, %0d forced, expected both", test_conversions, forced_conversions))
        `CHECK(first_test_32 > 0, ("no first test-mode conversion had an input that needs the 32 bank"))
        `CHECK(scan_columns === 16'hffff, ("columns converted in a scan: %b, expected all", scan_columns))
        `CHECK(held_conversions > 0, ("no conversion of a held column"))
        `CHECK(shared_inputs == 0,
               ("%0d times another column held an input of the sampled code", shared_inputs))
        `CHECK(after_reset_checks == resets,
               ("%0d conversions judged after %0d resets", after_reset_checks, resets))
        if (nominal) begin
            missing_scan = 0;
            missing_held = 0;
            for (int c = 0; c <= FULL_CODE; c++) begin
                if (!scan_codes[c]) missing_scan++;
                if (!held_codes[c]) missing_held++;
            end
            `CHECK(missing_scan == 0 && missing_held == 0,
                   ("codes 0 to 1055 with no normal conversion: %0d in a scan, %0d on a held column",
                    missing_scan, missing_held))
            `CHECK(compensated > 0 && saturated > 0,
                   ("forced conversions that need the 32 bank: %0d made up, %0d saturated, expected both",
                    compensated, saturated))
        end else
            `CHECK(off_nominal > 0, ("the weights moved no code off floor(x) + 16"))

        $display("%s weights: %0d conversions, %0d in test mode, %0d forced, %0d held, %0d resets",
                 run_name, conversions, test_conversions, forced_conversions, held_conversions, resets);
        $display("%s weights: last decision 0 in %0d conversions and 1 in %0d", run_name, last_zero, last_one);
        if (nominal)
            $display("%s weights: forced conversions that need the 32 bank, %0d made up and %0d saturated",
                     run_name, compensated, saturated);
        else
            $display("%s weights: %0d normal conversions off floor(x) + 16", run_name, off_nominal);
        if (failures > printed) $display("%0d further failures not printed", failures - printed);
        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
