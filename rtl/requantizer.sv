// Third-order MASH requantizer of the accumulated divider timing error.
module requantizer (
    input  logic               div,
    input  logic               rst_n,
    input  logic signed [20:0] excess,  // y - u of the period just issued
    output logic signed [6:0]  c        // code for the next div edge, LSB 1/32 VCO period
);
    logic signed [20:0] s;  // timing error at the next edge, units of 2^-18 VCO periods
    logic [12:0] residue_1, residue_2, residue_3;
    logic carry_2_d, carry_3_d, carry_3_dd;

    logic signed [21:0] sum_1;
    logic [13:0] sum_2, sum_3;
    logic signed [8:0] carry_1;
    logic carry_2, carry_3;
    logic signed [8:0] carry_sum;

    // MASH 1-1-1
    // With 18 fractional bits in s, 32*s has 13 fractional bits and needs no shift.
    assign sum_1 = 22'(s) + 22'(signed'({1'b0, residue_1}));
    assign carry_1 = sum_1[21:13];
    assign sum_2 = {1'b0, sum_1[12:0]} + {1'b0, residue_2};
    assign carry_2 = sum_2[13];
    assign sum_3 = {1'b0, sum_2[12:0]} + {1'b0, residue_3};
    assign carry_3 = sum_3[13];

    // RECOMBINE
    assign carry_sum = carry_1
                     + $signed({8'b0, carry_2}) - $signed({8'b0, carry_2_d})
                     + $signed({8'b0, carry_3}) - $signed({7'b0, carry_3_d, 1'b0})
                     + $signed({8'b0, carry_3_dd});
    assign c = carry_sum[6:0];

    // ACCUMULATOR AND MASH STATE
    always_ff @(posedge div) begin
        if (!rst_n) begin
            s <= excess;
            residue_1 <= '0;
            residue_2 <= '0;
            residue_3 <= '0;
            carry_2_d <= 1'b0;
            carry_3_d <= 1'b0;
            carry_3_dd <= 1'b0;
        end else begin
            s <= s + excess;
            residue_1 <= sum_1[12:0];
            residue_2 <= sum_2[12:0];
            residue_3 <= sum_3[12:0];
            carry_2_d <= carry_2;
            carry_3_d <= carry_3;
            carry_3_dd <= carry_3_d;
        end
    end
endmodule
