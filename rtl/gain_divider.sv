// Pump code from the gain measurement, icp = clamp(round(G*N/delta), 1, 63).
module gain_divider (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               abort,
    input  logic               start_product,  // one cycle, with gain and ratio valid
    input  logic [15:0]        gain,
    input  logic [20:0]        ratio,          // N in units of 2^-16
    input  logic               start_divide,   // one cycle, after the product is done
    input  logic signed [11:0] delta,          // count at tap 255 less count at tap 0
    output logic               busy,
    output logic               done,           // one cycle, code valid from then on
    output logic [5:0]         code
);
    typedef enum logic [1:0] {IDLE, PRODUCT, DIVIDE} phase_t;

    phase_t phase;
    logic [4:0] step;
    // The accumulator holds the product G*N and then the remainder of the division.
    // The operand is first the shifted ratio and then the shifted divisor.
    logic [37:0] accumulator;
    logic [37:0] operand;
    logic [15:0] multiplier;
    logic [6:0] quotient;
    logic [37:0] dividend;

    assign dividend = accumulator + 38'(delta) * 38'd32768;

    // Rounding adds half of the divisor to the dividend; a quotient of 128 or
    // more, or a count difference that is not positive, clamps to 63.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= '0;
            accumulator <= '0;
            operand <= '0;
            multiplier <= '0;
            quotient <= '0;
            done <= 1'b0;
            code <= 6'd32;
        end else if (abort) begin
            phase <= IDLE;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start_product) begin
                        phase <= PRODUCT;
                        step <= 5'd16;
                        accumulator <= '0;
                        operand <= 38'(ratio);
                        multiplier <= gain;
                    end else if (start_divide) begin
                        if (delta <= 0) begin
                            code <= 6'd63;
                            done <= 1'b1;
                        end else if (dividend >= 38'(delta) << 23) begin
                            code <= 6'd63;
                            done <= 1'b1;
                        end else begin
                            phase <= DIVIDE;
                            step <= 5'd7;
                            accumulator <= dividend;
                            operand <= 38'(delta) << 22;
                            quotient <= '0;
                        end
                    end
                end

                // PRODUCT BY SHIFT AND ADD
                PRODUCT: begin
                    if (multiplier[0]) accumulator <= accumulator + operand;
                    operand <= operand << 1;
                    multiplier <= multiplier >> 1;
                    step <= step - 5'd1;
                    if (step == 5'd1) phase <= IDLE;
                end

                // RESTORING DIVISION, SEVEN QUOTIENT BITS
                DIVIDE: begin
                    if (accumulator >= operand) begin
                        accumulator <= accumulator - operand;
                        quotient <= {quotient[5:0], 1'b1};
                    end else quotient <= {quotient[5:0], 1'b0};
                    operand <= operand >> 1;
                    step <= step - 5'd1;
                    if (step == 5'd1) begin
                        phase <= IDLE;
                        done <= 1'b1;
                        if (accumulator >= operand) code <= clamp({quotient[5:0], 1'b1});
                        else code <= clamp({quotient[5:0], 1'b0});
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    function automatic logic [5:0] clamp(input logic [6:0] value);
        if (value == '0) return 6'd1;
        if (value > 7'd63) return 6'd63;
        return value[5:0];
    endfunction

    assign busy = phase != IDLE;
endmodule
