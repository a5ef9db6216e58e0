// Behavioural stand-in for the analog core in the logic testbenches: ring, ladder, counter and divider.
module analog_model (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        pfd_en,
    input  logic        pre,
    input  logic [7:0]  tap,
    input  logic        div_rst,
    input  logic        win,
    input  logic        clr,
    input  logic [5:0]  band,
    output logic        div,
    output logic [11:0] count
);
    localparam real VDD = 1.2;
    localparam real T_REF = 20.0;  // ns

    real f_band0 = 400e6;     // band 0 in the middle of the window
    real band_step = 1.03;    // frequency ratio between bands
    real kvco = 0.31;         // relative frequency per volt
    real scale = 1.0;         // ring held off by this factor
    real ratio = 19.2;        // N of the loop when closed
    real tau = 50.0;          // ladder settling, ns
    real hold_tau = 3000.0;   // weak holder against C1, ns
    real dither = 1.6;        // divider edge offset spread in lock, ns peak
    real v_filter = 0.6;
    real phase = 0.0;         // divider lag behind the reference, ns
    real closure_phase = 0.0; // lag when the loop closes
    real count_phase = 0.0;
    real t_open;
    int seed = 11;
    int edges = 0;
    bit closed = 1'b0;
    bit first_edge = 1'b0;

    initial begin
        div = 1'b0;
        count = '0;
    end

    function automatic real tap_voltage(input int code);
        return VDD * (0.3125 + 0.375 * code / 256.0);
    endfunction

    function automatic real frequency(input int band_code, input real v);
        if (!en) return 0.0;
        return scale * f_band0 * (band_step ** band_code) * (1.0 + kvco * (v - VDD / 2));
    endfunction

    // the control voltage at which the loop would lock, clamped to the window
    function automatic real locking_voltage();
        real v;
        v = VDD / 2 + (ratio * 50e6 / frequency(band, VDD / 2) - 1.0) / kvco;
        if (v < tap_voltage(0)) v = tap_voltage(0);
        if (v > tap_voltage(255)) v = tap_voltage(255);
        return v;
    endfunction

    // FILTER
    always @(posedge ref_clk) begin
        if (pre) v_filter = v_filter + (tap_voltage(tap) - v_filter) * (1.0 - $exp(-T_REF / tau));
        else if (pfd_en && en) v_filter = locking_voltage();
        else if (!pfd_en) v_filter = v_filter + (tap_voltage(tap) - v_filter) * (1.0 - $exp(-T_REF / hold_tau));
    end

    // COUNTER
    always @(posedge clr) begin
        count = '0;
        count_phase = $urandom(seed) % 1000 / 1000.0;
        seed = seed + 1;
    end

    always @(posedge win) t_open = $realtime;

    always @(negedge win) begin
        count_phase = count_phase + frequency(band, v_filter) * ($realtime - t_open) * 1e-9;
        count = 12'($rtoi(count_phase));
    end

    // DIVIDER
    // Each edge comes one reference period after the last reference edge, plus the lag
    // and a fractional offset. A ring that cannot reach its target builds up lag, and a
    // whole period of lag drops an edge; a whole period of lead adds one.
    int skip = 0;             // edges to drop (slip back) or, negative, to add

    always @(posedge ref_clk) begin
        real offset, error;
        if (div_rst || !pfd_en || !en) begin
            closed = 1'b0;
            phase = closure_phase;
            edges = 0;
            skip = 0;
        end else begin
            error = 1.0 - frequency(band, v_filter) / (ratio * 50e6);
            phase = phase + error * T_REF;
            if (phase > T_REF / 2) begin
                phase = phase - T_REF;
                skip++;
            end else if (phase < -T_REF / 2) begin
                phase = phase + T_REF;
                skip--;
            end
            offset = T_REF + phase + dither * (($urandom(seed) % 2001) / 1000.0 - 1.0);
            seed = seed + 1;
            if (!closed) begin
                // the divider restarts on this reference edge and gives its first edge soon after
                closed = 1'b1;
                fork pulse(1.5); join_none
            end
            if (skip > 0) skip--;
            else begin
                if (skip < 0) begin
                    skip++;
                    fork pulse(offset - T_REF / 2); join_none
                end
                fork pulse(offset); join_none
            end
        end
    end

    task automatic pulse(input real delay);
        if (delay < 0.1) delay = 0.1;
        #(delay) if (!div_rst) begin
            div = 1'b1;
            edges++;
            #4 div = 1'b0;
        end
    endtask

    // positive cycles drop divider edges, negative cycles add them
    task automatic slip(input int cycles);
        skip = skip + cycles;
    endtask
endmodule
