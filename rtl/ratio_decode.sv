// Divide ratio from the integer part and the modulator output.
module ratio_decode (
    input  logic              div,
    input  logic              rst_n,
    input  logic [4:0]        n_int,
    input  logic signed [2:0] y,
    output logic [4:0]        p
);
    logic signed [6:0] sum;
    logic [4:0] ratio;

    // Clip to the divider's 8..31 range. Legal settings (n_int 10 to 19) never reach the clip.
    assign sum = 7'(signed'({2'b00, n_int})) + 7'(y);
    assign ratio = (sum < 7'sd8) ? 5'd8 : (sum > 7'sd31) ? 5'd31 : sum[4:0];

    always_ff @(posedge div) begin
        if (!rst_n) p <= n_int;
        else        p <= ratio;
    end
endmodule
