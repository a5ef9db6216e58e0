// Sign-LMS trim of the DAC gain, one integrator per polarity, on sample cycles only.
module lms_trim (
    input  logic               div,
    input  logic               rst_n,
    input  logic               run,          // locked, lms_en and cancel_en
    input  logic               fraction_zero,
    input  logic [3:0]         step_shift,   // acquisition step 2^shift, at most 2^6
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
    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [10:0] END_LIMIT = 11'd1024;
    localparam logic [3:0] TRACK_SHIFT = 4'd1;
    localparam logic signed [13:0] MEDIAN_START = 14'sd2048;  // 0.5 VCO period

    logic signed [20:0] s;             // the requantizer's accumulated excess, kept here in step
    logic signed [20:0] last_error;    // the modulator's quantizer error of the last period
    logic [15:0] lfsr;
    logic [4:0] phase;                 // position in the block of 32 cycles
    logic [4:0] position;              // sample position in this block
    logic [11:0] integrator_up, integrator_dn;
    logic [10:0] end_count_up, end_count_dn;
    logic signed [13:0] median_up, median_dn;
    logic [7:0] gear_count_up, gear_count_dn;
    logic [2:0] gear_up, gear_dn;      // steps taken down from the acquisition step

    // sample pipeline: chosen at edge E, charge at E+1, decision after the strobe, residue read at E+3
    logic chosen_valid, charged_valid, decided_valid;
    logic chosen_sink, charged_sink, decided_sink;
    logic chosen_weight, charged_weight, decided_weight;

    logic pick, useful, sink, weight, increase;
    logic signed [21:0] split_sum;
    logic signed [13:0] split, median;
    logic [4:0] drawn;
    logic [3:0] acquire, track, shift_up, shift_dn;

    // REGRESSOR
    // The loop's phase at a sample cycle follows the pump and DAC pulses of the cycles before,
    // which depend on the quantizer errors e[n-2], e[n-3] and older, while s = e[n-1] - e[n-2].
    // Splitting s alone at its median would correlate the weight with that phase and bias the
    // trims. The weight therefore splits 2 e[n-1] - e[n-2] = s + e[n-1] at its median within the
    // polarity: with e[n-2] given, its median does not move, so the weight is balanced against
    // every signal of the earlier cycles and still follows s. Every cycle of a polarity counts,
    // whatever its code, because keeping only codes of the sign of s keeps requantization errors
    // of that sign.
    assign sink = !s[20];
    assign split_sum = 22'(s) + 22'(last_error);
    assign split = split_sum[19:6];
    assign median = sink ? median_up : median_dn;
    assign weight = split > median;
    assign useful = split != median;
    assign pick = run && !fraction_zero && phase == position;
    assign increase = residue == decided_weight;

    // Positions stay within 0 to 29, so chosen edges of adjacent blocks are at least three apart
    // and a decision is read before the next sample cycle's auto-zero.
    assign drawn = lfsr[4:0] >= 5'd30 ? lfsr[4:0] - 5'd16 : lfsr[4:0];

    // STEP
    // The step falls from 2^step_shift by one shift every 256 updates of a polarity down to
    // 2^TRACK_SHIFT. At 2^1 the trim wanders by 0.5 to 1 step RMS around the model.
    assign acquire = step_shift > 4'd6 ? 4'd6 : step_shift;
    assign track = acquire < TRACK_SHIFT ? acquire : TRACK_SHIFT;
    assign shift_up = acquire > track + 4'(gear_up) ? acquire - 4'(gear_up) : track;
    assign shift_dn = acquire > track + 4'(gear_dn) ? acquire - 4'(gear_dn) : track;

    // SAMPLE CHOICE
    always_ff @(posedge div) begin
        if (!rst_n) begin
            s <= excess;
            last_error <= excess;
            lfsr <= LFSR_SEED;
            phase <= '0;
            position <= LFSR_SEED[4:0];
            sample <= 1'b0;
            chosen_valid <= 1'b0;
            chosen_sink <= 1'b0;
            chosen_weight <= 1'b0;
            charged_valid <= 1'b0;
            charged_sink <= 1'b0;
            charged_weight <= 1'b0;
            decided_valid <= 1'b0;
            decided_sink <= 1'b0;
            decided_weight <= 1'b0;
            median_up <= MEDIAN_START;
            median_dn <= -MEDIAN_START;
        end else begin
            s <= s + excess;
            last_error <= last_error + s + excess;
            if (run && !fraction_zero) begin
                if (sink) median_up <= split > median_up ? median_up + 14'sd1 : split < median_up ? median_up - 14'sd1 : median_up;
                else      median_dn <= split > median_dn ? median_dn + 14'sd1 : split < median_dn ? median_dn - 14'sd1 : median_dn;
            end
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
            phase <= phase + 5'd1;
            if (phase == 5'd31) position <= drawn;

            sample <= pick;
            chosen_valid <= pick && useful;
            chosen_sink <= sink;
            chosen_weight <= weight;
            charged_valid <= chosen_valid;
            charged_sink <= chosen_sink;
            charged_weight <= chosen_weight;
            decided_valid <= charged_valid;
            decided_sink <= charged_sink;
            decided_weight <= charged_weight;
        end
    end

    // INTEGRATORS
    // A weak DAC leaves charge of the sign of s, growing with |s|, so a residue that follows
    // the weight strengthens the cells of that polarity. Every update counts towards the time
    // a trim has spent at an end, whichever polarity it moved.
    always_ff @(posedge div) begin
        if (!rst_n || seed_load) begin
            integrator_up <= {seed_up, 6'd32};
            integrator_dn <= {seed_dn, 6'd32};
            end_count_up <= '0;
            end_count_dn <= '0;
            gear_count_up <= '0;
            gear_count_dn <= '0;
            gear_up <= '0;
            gear_dn <= '0;
            if (!rst_n) cal_fail <= 1'b0;
        end else if (decided_valid && run) begin
            if (decided_sink) begin
                integrator_up <= update(integrator_up, increase, 12'd1 << shift_up);
                gear_count_up <= gear_count_up + 8'd1;
                if (gear_count_up == 8'hFF && gear_up != 3'd7) gear_up <= gear_up + 3'd1;
            end else begin
                integrator_dn <= update(integrator_dn, increase, 12'd1 << shift_dn);
                gear_count_dn <= gear_count_dn + 8'd1;
                if (gear_count_dn == 8'hFF && gear_dn != 3'd7) gear_dn <= gear_dn + 3'd1;
            end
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
