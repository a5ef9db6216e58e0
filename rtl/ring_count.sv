// Windowed count of ring cycles against a multiple of the divide ratio.
module ring_count (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               abort,       // back to idle, counter cleared
    input  logic               start,       // one cycle, while idle
    input  logic [3:0]         settle,      // reference cycles with the counter cleared
    input  logic [2:0]         length,      // window of 2^length reference cycles, 4 to 7
    input  logic [20:0]        ratio,       // N in units of 2^-16
    input  logic [11:0]        count,       // ripple counter, stable while win is low
    output logic               win,
    output logic               clr,
    output logic               busy,
    output logic               done,        // one cycle, value and error valid from then on
    output logic [11:0]        value,
    output logic signed [23:0] error        // count/2^length - N, units of 2^-16, modulo the counter
);
    typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, READ} phase_t;

    phase_t phase;
    logic [6:0] timer;

    logic [2:0] excess_bits;
    logic [23:0] scaled;
    logic [23:0] difference;
    logic signed [23:0] wrapped;

    // ERROR
    // The counter wraps at 4096, so the difference is taken modulo 4096 counts and
    // read as the nearest value; 128-cycle counts near 19.2 reach 2458.
    assign excess_bits = length - 3'd4;
    assign scaled = {count, 12'b0} >> excess_bits;
    assign difference = scaled - {3'b0, ratio};
    assign wrapped = signed'(difference << excess_bits) >>> excess_bits;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            win <= 1'b0;
            clr <= 1'b1;
            done <= 1'b0;
            value <= '0;
            error <= '0;
        end else if (abort) begin
            phase <= IDLE;
            win <= 1'b0;
            clr <= 1'b1;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    phase <= SETTLE;
                    timer <= 7'(settle);
                    clr <= 1'b1;
                end
                SETTLE: begin
                    if (timer <= 7'd1) begin
                        phase <= WINDOW;
                        timer <= 7'((8'd1 << length) - 8'd1);
                        clr <= 1'b0;
                        win <= 1'b1;
                    end else timer <= timer - 7'd1;
                end
                WINDOW: begin
                    if (timer == '0) begin
                        phase <= READ;
                        win <= 1'b0;
                    end else timer <= timer - 7'd1;
                end
                READ: begin
                    // The ripple counter has settled one cycle after win falls.
                    phase <= IDLE;
                    value <= count;
                    error <= wrapped;
                    done <= 1'b1;
                    clr <= 1'b1;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;
endmodule
