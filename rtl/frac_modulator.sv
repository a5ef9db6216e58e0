// Second-order five-level fractional modulator with a centred 1-bit dither.
module frac_modulator (
    input  logic               div,
    input  logic               rst_n,
    input  logic signed [15:0] fraction,  // alpha = fraction / 2^16
    output logic signed [2:0]  y,         // ratio offset issued at the next edge
    output logic signed [20:0] excess     // y - u, units of 2^-18 VCO periods
);
    localparam logic [22:0] SEED = 23'h2C5A31;

    logic [22:0] lfsr;
    logic signed [18:0] error_1, error_2;  // q[n-1], q[n-2]

    logic signed [18:0] dither;
    logic signed [18:0] error_1_used, error_2_used;
    logic signed [18:0] u;
    logic signed [21:0] rounded;
    logic signed [18:0] error_now;

    // DITHERED INPUT AND QUANTIZER
    // In reset the state reads as zero and the dither is off, so the edge that
    // leaves reset starts the sequence with y = 0 for the period in flight.
    assign dither = !rst_n ? 19'sd0 : lfsr[22] ? 19'sd1 : -19'sd1;
    assign error_1_used = rst_n ? error_1 : 19'sd0;
    assign error_2_used = rst_n ? error_2 : 19'sd0;

    assign u = 19'(signed'({fraction, 2'b00})) + dither;
    assign rounded = 22'(u) - (22'(error_1_used) <<< 1) + 22'(error_2_used) + 22'sd131072;
    assign y = rounded[20:18];
    assign error_now = 19'sd131072 - 19'(signed'({1'b0, rounded[17:0]}));
    assign excess = 21'(signed'({y, 18'b0})) - 21'(u);

    // STATE
    always_ff @(posedge div) begin
        if (!rst_n) lfsr <= SEED;
        else        lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        error_2 <= error_1_used;
        error_1 <= error_now;
    end
endmodule
