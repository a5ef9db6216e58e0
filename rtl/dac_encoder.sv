// Segmented DAC encoder with data-weighted averaging of the unary cells.
module dac_encoder (
    input  logic              div,
    input  logic              rst_n,
    input  logic              cancel_en,
    input  logic signed [6:0] c,
    output logic [6:0]        code,  // [3:0] unary 8 LSB, [4] 4 LSB, [5] 2 LSB, [6] 1 LSB
    output logic              sign   // 1 sources into vcp
);
    logic [1:0] pointer;  // next unary cell to use

    logic [6:0] magnitude;
    logic [2:0] units;
    logic [2:0] binary;
    logic [3:0] thermometer;
    logic [7:0] doubled;
    logic [3:0] rotated;

    // SPLIT AND ROTATE
    // Magnitudes above the 39 LSB reach are clipped rather than wrapped.
    assign magnitude = c[6] ? 7'(-c) : 7'(c);
    assign units = (magnitude > 7'd39) ? 3'd4 : magnitude[5:3];
    assign binary = (magnitude > 7'd39) ? 3'd7 : magnitude[2:0];
    assign thermometer = 4'((5'b1 << units) - 5'd1);
    assign doubled = {thermometer, thermometer} << pointer;
    assign rotated = doubled[7:4] | doubled[3:0];

    // OUTPUT REGISTER
    always_ff @(posedge div) begin
        if (!rst_n) begin
            code <= '0;
            sign <= 1'b0;
            pointer <= '0;
        end else if (!cancel_en) begin
            code <= '0;
            sign <= 1'b0;
        end else begin
            code <= {binary[0], binary[1], binary[2], rotated};
            sign <= c[6];
            pointer <= pointer + units[1:0];
        end
    end
endmodule
