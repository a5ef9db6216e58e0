// Lock detector on the running difference of reference and divider edge counts.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       armed,              // loop closed; low freezes and clears the detector
    input  logic [7:0] div_gray,           // divider edges since release, Gray code, divider domain
    input  logic [7:0] window,             // reference cycles within +-1 to declare lock
    output logic       locked,
    output logic       slip,               // one cycle per slip
    output logic       slip_while_locked,  // one cycle, the slip that ends a lock
    output logic       research            // one cycle, second slip the same way within 1024 cycles
);
    localparam int SETTLE = 4;        // cycles for the synchronized count to follow a release or a slip
    localparam int SLIP_MEMORY = 1024;

    logic [7:0] gray_first, gray_synced;
    logic [7:0] reference_count;
    logic [7:0] baseline;
    logic [2:0] settle_timer;
    logic [7:0] in_window;
    logic last_up;
    logic history;
    logic [10:0] since_slip;

    logic [7:0] div_count;
    logic [7:0] raw;
    logic signed [7:0] difference;
    logic outside, up;

    // GRAY CROSSING
    // In lock the divider edges fall within a few ns of the reference edges, so the
    // count is taken half a period away, on the falling edge, and reads the same
    // value every time. One bit changes per divider edge, so a sample taken during a
    // change, as in acquisition, reads either neighbour.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) gray_first <= '0;
        else        gray_first <= div_gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gray_synced <= '0;
        else        gray_synced <= gray_first;
    end

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign div_count[i] = ^gray_synced[7:i];
    end

    // RUNNING DIFFERENCE
    assign raw = reference_count - div_count;
    assign difference = signed'(raw - baseline);
    assign outside = difference > 8'sd1 || difference < -8'sd1;
    assign up = difference > 0;  // the reference ran ahead, so the ring is slow

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_count <= '0;
            baseline <= '0;
            settle_timer <= '0;
            in_window <= '0;
            locked <= 1'b0;
            slip <= 1'b0;
            slip_while_locked <= 1'b0;
            research <= 1'b0;
            last_up <= 1'b0;
            history <= 1'b0;
            since_slip <= '0;
        end else begin
            slip <= 1'b0;
            slip_while_locked <= 1'b0;
            research <= 1'b0;

            if (!armed) begin
                reference_count <= '0;
                baseline <= '0;
                settle_timer <= 3'(SETTLE);
                in_window <= '0;
                locked <= 1'b0;
                history <= 1'b0;
                since_slip <= '0;
            end else begin
                reference_count <= reference_count + 8'd1;

                if (history) begin
                    if (since_slip == 11'(SLIP_MEMORY - 1)) history <= 1'b0;
                    since_slip <= since_slip + 11'd1;
                end

                if (settle_timer != '0) begin
                    // the synchronizer latency is taken into the baseline
                    settle_timer <= settle_timer - 3'd1;
                    baseline <= raw;
                end else if (outside) begin
                    // SLIP: restart the difference and the window. The baseline follows
                    // for a few cycles, so a slip of several cycles in a row counts once.
                    settle_timer <= 3'(SETTLE);
                    baseline <= raw;
                    in_window <= '0;
                    locked <= 1'b0;
                    slip <= 1'b1;
                    slip_while_locked <= locked;
                    if (history && last_up == up) begin
                        research <= 1'b1;
                        history <= 1'b0;
                    end else begin
                        history <= 1'b1;
                        last_up <= up;
                        since_slip <= '0;
                    end
                end else if (!locked) begin
                    if (in_window + 8'd1 >= window) locked <= 1'b1;
                    else in_window <= in_window + 8'd1;
                end
            end
        end
    end
endmodule
