// Start-up, band search, gain measurement, loop closure and standby of the synthesizer.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // REGISTERS
    input  logic        enable,
    input  logic        standby,
    input  logic        go,
    input  logic        divide_written,
    input  logic        band_manual,
    input  logic [5:0]  band_request,
    input  logic [4:0]  n_int,
    input  logic [15:0] fraction,
    input  logic [15:0] gain_target,
    input  logic [11:0] overspeed,

    // LOCK DETECTOR
    input  logic        locked,
    input  logic        research,
    output logic        armed,

    // ANALOG CORE
    input  logic [11:0] count,
    output logic        bias_en,
    output logic        en,
    output logic        pfd_en,
    output logic        pre,
    output logic [7:0]  tap,
    output logic        div_rst,
    output logic        win,
    output logic        clr,
    output logic [5:0]  band,

    // RESULTS
    output logic        icp_write,      // one cycle
    output logic [5:0]  icp_code,
    output logic        search_start,   // one cycle, a new search begins
    output logic        search_fail,
    output logic [7:0]  standby_tap,
    output logic [3:0]  state_code
);
    typedef enum logic [3:0] {
        OFF = 4'd0,
        POWER_UP = 4'd1,
        PRECHARGE = 4'd2,
        BAND_SEARCH = 4'd3,
        GAIN = 4'd4,
        CLOSE = 4'd5,
        CLOSED = 4'd6,
        LOCKED = 4'd7,          // reported only, CLOSED with lock
        TAP_SEARCH = 4'd8,
        STANDBY = 4'd9,
        WAKE = 4'd10,
        ARM = 4'd11             // PFD running, divider still held
    } state_t;

    // reference cycles
    localparam logic [4:0] BIAS_CYCLES = 5'd16;      // bias start-up, about 0.1 us
    localparam logic [4:0] PRECHARGE_CYCLES = 5'd24; // 0.5 us, the slowest settling from a rail and 20 %
    localparam logic [4:0] WAKE_CYCLES = 5'd20;      // pump mirrors back from standby, 0.30 us at ss_hot
    localparam logic [4:0] RETURN_CYCLES = 5'd12;    // tap 255 back to 128
    localparam logic [3:0] BAND_SETTLE = 4'd3;
    localparam logic [3:0] GAIN_SETTLE = 4'd10;      // 0.45 V ladder step to within 2 mV
    localparam logic [3:0] TAP_SETTLE = 4'd12;       // a tap step of up to 0.11 V
    localparam logic [2:0] COARSE_LENGTH = 3'd4;     // 16 cycles, band bits 5 to 2
    localparam logic [2:0] FINE_LENGTH = 3'd5;       // 32 cycles, band bits 1 and 0
    localparam logic [2:0] GAIN_LENGTH = 3'd6;       // 64 cycles
    localparam logic [2:0] TAP_LENGTH = 3'd7;        // 128 cycles
    localparam logic [2:0] OVERSPEED_LENGTH = 3'd5;  // 32 cycles

    state_t state;
    logic [4:0] timer;
    logic [20:0] ratio;          // N of the search, units of 2^-16
    logic retarget;              // DIVIDE or go while in standby

    // SUCCESSIVE APPROXIMATION, shared by band and tap search
    logic [7:0] trial;
    logic [7:0] result;
    logic [7:0] bit_mask;
    logic zero_step;             // band or tap 0, measured when every trial was too fast
    logic measuring;
    logic below_valid, above_valid;
    logic signed [23:0] below_error, above_error;

    logic gain_high_tap;         // second count of the gain measurement
    logic [11:0] low_count;
    logic code_ready;

    // count engine; a step that follows another starts in the cycle its count is done
    logic count_abort, count_start, count_busy, count_done;
    logic overspeed_trip;        // a closed-loop count above the limit; the count engine stops with it
    logic [3:0] count_settle;
    logic [2:0] count_length;
    logic [11:0] count_value;
    logic signed [23:0] count_error;

    // gain divider
    logic product_start, divide_start, divider_done;
    logic signed [11:0] delta;
    logic [5:0] divider_code;

    logic restart, leave, running, held;
    logic this_below, low_valid, high_valid, finished, need_zero;
    logic signed [23:0] low_error, high_error;
    logic [7:0] low_code, chosen;

    ring_count counter (
        .clk(clk), .rst_n(rst_n), .abort(count_abort), .start(count_start),
        .settle(count_settle), .length(count_length), .ratio(ratio), .count(count),
        .win(win), .clr(clr), .busy(count_busy), .done(count_done),
        .value(count_value), .error(count_error)
    );

    gain_divider divider (
        .clk(clk), .rst_n(rst_n), .abort(count_abort), .start_product(product_start),
        .gain(gain_target), .ratio(ratio), .start_divide(divide_start), .delta(delta),
        .busy(), .done(divider_done), .code(divider_code)
    );

    assign restart = go || divide_written;
    assign leave = !enable;
    assign running = state == PRECHARGE || state == BAND_SEARCH || state == GAIN
                  || state == CLOSE || state == ARM || state == CLOSED || state == WAKE;
    assign held = state == TAP_SEARCH || state == STANDBY;
    assign overspeed_trip = state == CLOSED && count_done && count_value > overspeed;
    assign count_abort = leave || (restart && running) || (research && state == CLOSED)
                      || (standby && state == CLOSED) || overspeed_trip;
    assign delta = signed'(count_value - low_count);

    // END OF A SEARCH
    // The last trial that counted slow and the last that counted fast differ by one
    // code, and the nearer of the two is kept. When every trial counted fast, code 0
    // is measured too; when none did, or code 0 is fast as well, no code reaches the target.
    assign this_below = count_error < 0;
    assign low_valid = below_valid || this_below;
    assign high_valid = above_valid || !this_below;
    assign low_code = this_below ? trial : result;
    assign low_error = this_below ? count_error : below_error;
    assign high_error = this_below ? above_error : count_error;
    assign chosen = (low_valid && high_valid && -low_error > high_error) ? low_code + 8'd1 : low_code;
    assign need_zero = bit_mask == 8'd1 && !zero_step && !low_valid;
    assign finished = (bit_mask == 8'd1 || zero_step) && !need_zero;

    // COUNT REQUESTS
    always_comb begin
        count_start = 1'b0;
        count_settle = BAND_SETTLE;
        count_length = COARSE_LENGTH;
        case (state)
            BAND_SEARCH: begin
                count_start = !measuring || (count_done && !finished);
                count_length = (bit_mask >= 8'd4 && !zero_step) ? COARSE_LENGTH : FINE_LENGTH;
            end
            GAIN: begin
                count_start = !measuring || (count_done && !gain_high_tap);
                count_settle = GAIN_SETTLE;
                count_length = GAIN_LENGTH;
            end
            TAP_SEARCH: begin
                count_start = !measuring || (count_done && !finished);
                count_settle = TAP_SETTLE;
                count_length = TAP_LENGTH;
            end
            CLOSED: begin
                count_start = !count_busy;
                count_settle = 4'd1;
                count_length = OVERSPEED_LENGTH;
            end
            default: ;
        endcase
    end

    // STATE MACHINE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            ratio <= '0;
            retarget <= 1'b0;
            trial <= '0;
            result <= '0;
            bit_mask <= '0;
            zero_step <= 1'b0;
            measuring <= 1'b0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            below_error <= '0;
            above_error <= '0;
            gain_high_tap <= 1'b0;
            low_count <= '0;
            code_ready <= 1'b0;
            product_start <= 1'b0;
            divide_start <= 1'b0;
            icp_write <= 1'b0;
            icp_code <= 6'd32;
            search_start <= 1'b0;
            search_fail <= 1'b0;
            standby_tap <= 8'd128;
            bias_en <= 1'b0;
            en <= 1'b0;
            pfd_en <= 1'b0;
            pre <= 1'b0;
            tap <= 8'd128;
            div_rst <= 1'b1;
            band <= '0;
            armed <= 1'b0;
        end else begin
            product_start <= 1'b0;
            divide_start <= 1'b0;
            icp_write <= 1'b0;
            search_start <= 1'b0;

            if (leave) begin
                state <= OFF;
                bias_en <= 1'b0;
                en <= 1'b0;
                pfd_en <= 1'b0;
                pre <= 1'b0;
                div_rst <= 1'b1;
                armed <= 1'b0;
                retarget <= 1'b0;
            end else if ((restart && running) || (research && state == CLOSED)) begin
                open_and_precharge();
            end else begin
                if (restart && held) retarget <= 1'b1;

                case (state)
                    OFF: begin
                        bias_en <= 1'b1;
                        timer <= BIAS_CYCLES;
                        state <= POWER_UP;
                    end

                    POWER_UP: begin
                        if (timer == '0) open_and_precharge();
                        else timer <= timer - 5'd1;
                    end

                    PRECHARGE: begin
                        if (timer != '0) timer <= timer - 5'd1;
                        else if (band_manual) begin
                            band <= band_request;
                            start_gain();
                        end else begin
                            state <= BAND_SEARCH;
                            start_search(1'b0);
                        end
                    end

                    BAND_SEARCH: begin
                        if (!measuring) begin
                            measuring <= 1'b1;
                        end else if (count_done) begin
                            if (finished) begin
                                measuring <= 1'b0;
                                band <= chosen[5:0];
                                search_fail <= !low_valid || !high_valid;
                                start_gain();
                            end else next_trial(1'b0);
                        end
                    end

                    GAIN: begin
                        if (!measuring) begin
                            measuring <= 1'b1;
                        end else if (count_done) begin
                            if (!gain_high_tap) begin
                                low_count <= count_value;
                                gain_high_tap <= 1'b1;
                                tap <= 8'd255;
                            end else begin
                                measuring <= 1'b0;
                                divide_start <= 1'b1;
                                tap <= 8'd128;
                                timer <= RETURN_CYCLES;
                                state <= CLOSE;
                            end
                        end
                    end

                    // back to the middle of the window while the divider works
                    CLOSE: begin
                        if (divider_done) begin
                            icp_write <= 1'b1;
                            icp_code <= divider_code;
                            code_ready <= 1'b1;
                        end
                        if (timer != '0) timer <= timer - 5'd1;
                        else if (code_ready) begin
                            code_ready <= 1'b0;
                            arm_pfd();
                        end
                    end

                    // The PFD takes the reference edge that releases the divider, so the first comparison pairs
                    // that edge with the divider's first edge, which follows within a ring period or two.
                    ARM: begin
                        state <= CLOSED;
                        div_rst <= 1'b0;
                        armed <= 1'b1;
                    end

                    CLOSED: begin
                        if (overspeed_trip) open_and_precharge();
                        else if (standby) begin
                            state <= TAP_SEARCH;
                            armed <= 1'b0;
                            pfd_en <= 1'b0;
                            div_rst <= 1'b1;
                            pre <= 1'b1;
                            start_search(1'b1);
                        end
                    end

                    TAP_SEARCH: begin
                        if (!measuring) begin
                            measuring <= 1'b1;
                        end else if (count_done) begin
                            if (finished) begin
                                measuring <= 1'b0;
                                standby_tap <= chosen;
                                tap <= chosen;
                                en <= 1'b0;
                                timer <= 5'(TAP_SETTLE);
                                state <= STANDBY;
                            end else next_trial(1'b1);
                        end
                    end

                    // The strong ladder first takes the filter to the chosen tap, and the holder keeps it there.
                    STANDBY: begin
                        if (timer != '0) timer <= timer - 5'd1;
                        else pre <= 1'b0;
                        if (!standby) begin
                            en <= 1'b1;
                            if (retarget) begin
                                retarget <= 1'b0;
                                open_and_precharge();
                            end else begin
                                timer <= WAKE_CYCLES;
                                state <= WAKE;
                            end
                        end
                    end

                    WAKE: begin
                        if (timer != '0) timer <= timer - 5'd1;
                        else arm_pfd();
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // STEPS
    task automatic open_and_precharge;
        state <= PRECHARGE;
        timer <= PRECHARGE_CYCLES;
        ratio <= {n_int, 16'b0} + 21'(signed'(fraction));
        product_start <= 1'b1;
        search_start <= 1'b1;
        search_fail <= 1'b0;
        retarget <= 1'b0;
        measuring <= 1'b0;
        code_ready <= 1'b0;
        armed <= 1'b0;
        bias_en <= 1'b1;
        en <= 1'b1;
        pfd_en <= 1'b0;
        div_rst <= 1'b1;
        pre <= 1'b1;
        tap <= 8'd128;
    endtask

    task automatic start_search(input logic tap_search);
        trial <= tap_search ? 8'd128 : 8'd32;
        bit_mask <= tap_search ? 8'd128 : 8'd32;
        result <= '0;
        zero_step <= 1'b0;
        measuring <= 1'b0;
        below_valid <= 1'b0;
        above_valid <= 1'b0;
        if (tap_search) tap <= 8'd128;
        else band <= 6'd32;
    endtask

    // A trial that counts below the target is too slow, so its bit is kept.
    task automatic next_trial(input logic tap_search);
        logic [7:0] next;
        if (this_below) begin
            result <= trial;
            below_valid <= 1'b1;
            below_error <= count_error;
        end else begin
            above_valid <= 1'b1;
            above_error <= count_error;
        end
        if (need_zero) begin
            next = 8'd0;
            zero_step <= 1'b1;
        end else begin
            next = low_code | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
        end
        trial <= next;
        if (tap_search) tap <= next;
        else band <= next[5:0];
    endtask

    task automatic start_gain;
        state <= GAIN;
        tap <= 8'd0;
        gain_high_tap <= 1'b0;
        measuring <= 1'b0;
    endtask

    task automatic arm_pfd;
        state <= ARM;
        pre <= 1'b0;
        pfd_en <= 1'b1;
    endtask

    assign state_code = (state == CLOSED && locked) ? LOCKED : state;
endmodule
