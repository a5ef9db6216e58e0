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
    // 0.29 VCO periods, the median of |s|, in units of 2^-18
    localparam logic [20:0] MEDIAN = 21'd76022;
    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [10:0] END_LIMIT = 11'd1024;

    logic signed [20:0] s;       // the requantizer's accumulated excess, kept here in step
    logic [15:0] lfsr;
    logic [4:0] phase;           // position in the block of 32 cycles
    logic [4:0] position;        // sample position in this block
    logic [11:0] integrator_up, integrator_dn;
    logic [10:0] end_count_up, end_count_dn;

    // sample pipeline: chosen at edge E, charge at edge E+1, residue at edge E+2
    logic chosen_valid, pending_valid;
    logic chosen_sink, pending_sink;
    logic chosen_weight, pending_weight;  // +1 when sign(s) * sign(|s| - 0.29) is positive

    logic pick;
    logic [20:0] magnitude;
    logic weight;
    logic [11:0] step;
    logic [3:0] shift;
    logic increase;

    assign magnitude = s[20] ? 21'(-s) : 21'(s);
    assign weight = (s[20] == 1'b0) == (magnitude >= MEDIAN);
    assign pick = run && !fraction_zero && phase == position && c != '0;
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
        end else begin
            s <= s + excess;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
            phase <= phase + 5'd1;
            if (phase == 5'd31) position <= lfsr[4:0];

            sample <= pick;
            chosen_valid <= pick;
            chosen_sink <= !c[6];
            chosen_weight <= weight;
            pending_valid <= chosen_valid;
            pending_sink <= chosen_sink;
            pending_weight <= chosen_weight;
        end
    end

    // INTEGRATORS
    // A positive code sinks against UP charge. A weak DAC leaves charge of the sign
    // of s, so residue equal to sign(s) strengthens the cells of that polarity; the
    // factor sign(|s| - 0.29) takes out a charge that is constant within a polarity.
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
            if (pending_sink) begin
                integrator_up <= update(integrator_up, increase, step);
                end_count_up <= at_end(integrator_up) ? saturate(end_count_up) : '0;
            end else begin
                integrator_dn <= update(integrator_dn, increase, step);
                end_count_dn <= at_end(integrator_dn) ? saturate(end_count_dn) : '0;
            end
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

    function automatic logic [10:0] saturate(input logic [10:0] value);
        return value == END_LIMIT ? value : value + 11'd1;
    endfunction

    assign trim_up = integrator_up[11:6];
    assign trim_dn = integrator_dn[11:6];
endmodule
