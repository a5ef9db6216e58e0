// Sign-LMS trim of the DAC gain, one integrator per polarity, on sample cycles only.
module lms_trim (
    input  logic               div,
    input  logic               rst_n,
    input  logic               run,          // locked, lms_en and cancel_en
    input  logic               fraction_zero,
    input  logic [3:0]         step_shift,   // integrator step 2^shift, at most 2^6
    input  logic [5:0]         seed_up,
    input  logic [5:0]         seed_dn,
    input  logic               seed_load,    // one cycle, seeds written while running
    input  logic signed [20:0] excess,       // y - u of the period just issued
    input  logic signed [6:0]  c,            // requantizer code that the encoder takes at this edge
    input  logic               residue,      // 1: the sample cycle left positive charge on C2
    output logic               sample,       // the coming cycle is a sample cycle
    output logic [5:0]         trim_up,
    output logic [5:0]         trim_dn,
    output logic               cal_fail
);
    // |s| in units of 2^-12 VCO periods: the median starts at 0.29, and samples
    // within 1/256 of it carry no update
    localparam logic [11:0] MEDIAN_START = 12'd1188;
    localparam logic [11:0] DEAD_ZONE = 12'd16;
    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [10:0] END_LIMIT = 11'd1024;

    logic signed [20:0] s;       // the requantizer's accumulated excess, kept here in step
    logic [15:0] lfsr;
    logic [4:0] phase;           // position in the block of 32 cycles
    logic [4:0] position;        // sample position in this block
    logic [11:0] integrator_up, integrator_dn;
    logic [10:0] end_count_up, end_count_dn;
    logic [11:0] median_up, median_dn;  // running median of |s| for s > 0 and s < 0

    // sample pipeline: chosen at edge E, charge at edge E+1, residue at edge E+2
    logic chosen_valid, pending_valid;
    logic chosen_sink, pending_sink;
    logic chosen_weight, pending_weight;  // +1 when sign(s) * sign(|s| - median) is positive

    logic pick, agree, useful;
    logic [20:0] magnitude;
    logic [11:0] size, median;
    logic above, below;
    logic weight;
    logic [11:0] step;
    logic [3:0] shift;
    logic increase;

    // MEDIAN SPLIT
    // The median of |s| differs by polarity and fraction (0.265 and 0.330 at a fraction
    // of 0.2, for example), and a fixed split lets a charge common to all cycles pull the
    // trims. Each polarity therefore tracks its own median, and samples too close to it
    // (as at fractions like -0.5, where |s| hardly varies) are left out. Cycles whose
    // code and s differ in sign belong to neither polarity and are left out of both.
    assign magnitude = s[20] ? 21'(-s) : 21'(s);
    assign size = magnitude[20:18] != '0 ? 12'hFFF : magnitude[17:6];
    assign median = s[20] ? median_dn : median_up;
    assign above = size > median + DEAD_ZONE;
    assign below = size + DEAD_ZONE < median;
    assign weight = (s[20] == 1'b0) == above;
    assign pick = run && !fraction_zero && phase == position;
    assign agree = c != '0 && c[6] == s[20];
    assign useful = agree && (above || below);
    assign shift = step_shift > 4'd6 ? 4'd6 : step_shift;
    assign step = 12'd1 << shift;
    assign increase = residue == pending_weight;

    // SAMPLE CHOICE
    always_ff @(posedge div) begin
        if (!rst_n) begin
            s <= excess;
            lfsr <= LFSR_SEED;
            phase <= '0;
            position <= LFSR_SEED[4:0];
            sample <= 1'b0;
            chosen_valid <= 1'b0;
            chosen_sink <= 1'b0;
            chosen_weight <= 1'b0;
            pending_valid <= 1'b0;
            pending_sink <= 1'b0;
            pending_weight <= 1'b0;
            median_up <= MEDIAN_START;
            median_dn <= MEDIAN_START;
        end else begin
            s <= s + excess;
            if (run && !fraction_zero && agree) begin
                // The median follows the pattern of the last few hundred cycles, which
                // balances the samples better than a slow estimate of the whole sequence.
                if (!s[20]) median_up <= size > median_up ? median_up + 12'd1 : median_up - 12'd1;
                else        median_dn <= size > median_dn ? median_dn + 12'd1 : median_dn - 12'd1;
            end
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
            phase <= phase + 5'd1;
            if (phase == 5'd31) position <= lfsr[4:0];

            sample <= pick;
            chosen_valid <= pick && useful;
            chosen_sink <= !c[6];
            chosen_weight <= weight;
            pending_valid <= chosen_valid;
            pending_sink <= chosen_sink;
            pending_weight <= chosen_weight;
        end
    end

    // INTEGRATORS
    // A positive code sinks against UP charge. A weak DAC leaves charge of the sign
    // of s, so residue equal to sign(s) strengthens the cells of that polarity. The
    // factor sign(|s| - median) takes out a charge that is constant within a polarity.
    // Every update counts towards the time a trim has spent at an end, whichever
    // polarity it moved.
    always_ff @(posedge div) begin
        if (!rst_n) begin
            integrator_up <= {seed_up, 6'd32};
            integrator_dn <= {seed_dn, 6'd32};
            end_count_up <= '0;
            end_count_dn <= '0;
            cal_fail <= 1'b0;
        end else if (seed_load) begin
            integrator_up <= {seed_up, 6'd32};
            integrator_dn <= {seed_dn, 6'd32};
            end_count_up <= '0;
            end_count_dn <= '0;
        end else if (pending_valid && run) begin
            if (pending_sink) integrator_up <= update(integrator_up, increase, step);
            else              integrator_dn <= update(integrator_dn, increase, step);
            end_count_up <= tally(end_count_up, at_end(integrator_up));
            end_count_dn <= tally(end_count_dn, at_end(integrator_dn));
            if (end_count_up == END_LIMIT || end_count_dn == END_LIMIT) cal_fail <= 1'b1;
        end
    end

    function automatic logic [11:0] update(input logic [11:0] value, input logic up, input logic [11:0] amount);
        if (up) return (value > 12'hFFF - amount) ? 12'hFFF : value + amount;
        return (value < amount) ? 12'h000 : value - amount;
    endfunction

    function automatic logic at_end(input logic [11:0] value);
        return value[11:6] == 6'd0 || value[11:6] == 6'd63;
    endfunction

    // Near an end the drift is weak and the trim can step off and back, so updates away
    // from the end count down rather than restart the count.
    function automatic logic [10:0] tally(input logic [10:0] value, input logic at_limit);
        if (at_limit) return value == END_LIMIT ? value : value + 11'd1;
        return value == '0 ? value : value - 11'd1;
    endfunction

    assign trim_up = integrator_up[11:6];
    assign trim_dn = integrator_dn[11:6];
endmodule
