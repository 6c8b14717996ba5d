// ============================================================================
// saflo_core_model.sv    Real-number model of the analog core
// ============================================================================

`timescale 1ns/1ps

// Every parameter is a plusarg that the bench takes from its own block runs
// at the corner it judges. A missing one stops the run, because a silent
// default would stand in for a figure that was never simulated.
module saflo_core_model (
    input  real         col [16],
    input  logic [15:0] sel,
    input  logic        trk,
    input  logic        top_reset,
    input  logic [10:0] dac,
    input  logic        cmp_clk,
    output logic        cmp,
    output logic        rdy,
    output real         top
);

    localparam real VREFP     = 1.5;
    localparam real VREFN     = 0.3;
    localparam real VCM       = 0.9;
    localparam real BOLTZMANN = 1.380649e-23;

    // ------------------------------------------------------------------------
    // Parameters from block runs
    // ------------------------------------------------------------------------

    // Banks in decision order: 512, 256, 128, 64, 32, 32r, 16, 8, 4, 2, 1.
    // The two halves of 32r are kept apart because they sample different
    // references.
    real cap_bit [11];
    real cap_half_p;
    real cap_half_n;
    real cap_term;
    real cap_parasitic;
    real total_cap;
    real sampled_cap;
    real offset_v;
    real noise_v;
    real temp_c;
    real decision_ns;
    real hold_ns;
    int  noiseless;
    longint unsigned state;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "saflo_core_model: plusarg +%s is missing", name);
        return value;
    endfunction

    function automatic string bit_name(input int index);
        int weight;
        weight = index < 5 ? 512 >> index : 16 >> (index - 6);
        return $sformatf("cap_%0d", weight);
    endfunction

    initial begin
        int seed;
        foreach (cap_bit[i])
            if (i != 5) cap_bit[i] = required(bit_name(i)) * 1e-15;
        cap_half_p    = required("cap_32rp") * 1e-15;
        cap_half_n    = required("cap_32rn") * 1e-15;
        cap_bit[5]    = cap_half_p + cap_half_n;
        cap_term      = required("cap_term") * 1e-15;
        cap_parasitic = required("cap_parasitic") * 1e-15;
        offset_v      = required("offset_mv") * 1e-3;
        noise_v       = required("noise_uv") * 1e-6;
        temp_c        = required("temp_c");
        decision_ns   = required("decision_ns");
        hold_ns       = required("hold_ns");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "saflo_core_model: plusarg +seed is missing");
        noiseless = $test$plusargs("noiseless");

        total_cap   = cap_term + cap_parasitic + cap_half_p + cap_half_n;
        sampled_cap = cap_term;
        for (int i = 0; i < 11; i++)
            if (i != 5) begin
                total_cap   += cap_bit[i];
                sampled_cap += cap_bit[i];
            end
        state = 64'h9E37_79B9_7F4A_7C15 ^ longint'(seed);
        if (state == 0) state = 1;
        foreach (cap_bit[i])
            if (!(cap_bit[i] > 0.0)) $fatal(1, "saflo_core_model: bank %0d is not positive", i);
        if (!(cap_term > 0.0) || cap_parasitic < 0.0 || noise_v < 0.0)
            $fatal(1, "saflo_core_model: termination, parasitic or noise out of range");
        if (!(decision_ns > 0.0) || !(hold_ns > 0.0))
            $fatal(1, "saflo_core_model: decision and hold times must be positive");
    end

    // ------------------------------------------------------------------------
    // Gaussian source
    // ------------------------------------------------------------------------

    // xorshift64* and Box-Muller, so that Icarus and Verilator draw the same
    // sequence from one seed
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // ------------------------------------------------------------------------
    // Column mux
    // ------------------------------------------------------------------------

    // A one-hot select passes its column. Several selected columns share
    // their charge, and none leaves the bus floating at its last value.
    real bus;

    always @* begin
        real total;
        int  count;
        total = 0.0;
        count = 0;
        for (int i = 0; i < 16; i++)
            if (sel[i]) begin
                total += col[i];
                count++;
            end
        if (count > 0) bus = total / count;
    end

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    // At the sampling instant the top plate is released at vcm with the
    // sampling banks on the input and the halves of 32r on the references.
    // kT/C of the whole top plate is added to its charge.
    real vin_sampled;
    real charge_noise;
    logic converting;

    initial begin
        converting   = 1'b0;
        vin_sampled  = VCM;
        charge_noise = 0.0;
    end

    always @(negedge trk) begin
        vin_sampled  = bus;
        charge_noise = noiseless ? 0.0
                     : gaussian() * $sqrt(BOLTZMANN * (temp_c + 273.15) * total_cap);
        converting   = 1'b1;
    end

    always @(posedge trk or posedge top_reset) converting = 1'b0;

    // ------------------------------------------------------------------------
    // Top plate
    // ------------------------------------------------------------------------

    function automatic real bottom(input logic bit_on);
        return bit_on ? VREFP : VREFN;
    endfunction

    always @* begin
        real charge;
        charge = 0.0;
        if (!converting)
            top = VCM;
        else begin
            charge = charge_noise;
            for (int i = 0; i < 11; i++)
                if (i != 5) charge += cap_bit[i] * (bottom(dac[10 - i]) - vin_sampled);
            charge += cap_half_p * (bottom(dac[5]) - VREFP);
            charge += cap_half_n * (bottom(dac[5]) - VREFN);
            charge += cap_term * (VREFN - vin_sampled);
            top = VCM + charge / total_cap;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator and arbiter
    // ------------------------------------------------------------------------

    // The offset is the input-referred trip point of the core-level run, so
    // on the top plate it is scaled by the array's attenuation. cmp is 1 when
    // the input lies above the trial level, that is when the top plate sits
    // below vcm by more than the threshold.
    real  threshold;
    real  input_noise;
    logic decision;

    assign threshold = offset_v * sampled_cap / total_cap;

    // The logic reads cmp and rdy only on the edge at which cmp_clk falls,
    // so the decision time acts through one condition: the arbiter must
    // have decided within the half cycle that cmp_clk is high, which is the
    // time from the sampling instant to the first cmp_clk edge. cmp and rdy
    // are then raised with cmp_clk and held past the falling edge, which a
    // positive hold time ensures. This keeps the model free of delays, which
    // cost Verilator half its speed.
    realtime sampled_at;
    real     window_ns;
    logic    first_decision;

    initial begin
        cmp            = 1'b0;
        rdy            = 1'b0;
        window_ns      = 0.0;
        first_decision = 1'b0;
    end

    always @(negedge trk) begin
        sampled_at     = $realtime;
        first_decision = 1'b1;
    end

    always @(posedge cmp_clk) begin
        if (first_decision) begin
            window_ns      = ($realtime - sampled_at) / 1ns;
            first_decision = 1'b0;
        end
        input_noise = noiseless ? 0.0 : noise_v * gaussian();
        decision    = (VCM - top) - threshold + input_noise > 0.0;
        rdy         = decision_ns < window_ns;
        cmp         = rdy & decision;
    end

    always @(negedge cmp_clk) begin
        cmp = 1'b0;
        rdy = 1'b0;
    end

endmodule
