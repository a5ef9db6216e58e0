// Load handshake that carries a multi-bit word across two clock domains.
module word_handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_word,
    input  logic             bypass,        // destination held in reset with its clock stopped
    output logic [WIDTH-1:0] held,          // stable from request to acknowledge

    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_word,
    output logic             loaded         // for one destination cycle after each load
);
    logic request, acknowledge;
    logic [WIDTH-1:0] copy;
    logic request_synced, acknowledge_synced;

    // SOURCE SIDE
    // Four-phase: raise the request with the word held, drop it on the acknowledge and
    // start again only once the acknowledge has fallen. While the destination is held,
    // nothing waits on it and the word follows the source, because the destination
    // reads it directly at release.
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held <= RESET_VALUE;
            request <= 1'b0;
        end else if (bypass) begin
            held <= source_word;
            request <= 1'b0;
        end else if (request) begin
            if (acknowledge_synced) request <= 1'b0;
        end else if (!acknowledge_synced && source_word != held) begin
            held <= source_word;
            request <= 1'b1;
        end
    end

    sync_bit acknowledge_sync (
        .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_synced)
    );

    // DESTINATION SIDE
    sync_bit request_sync (
        .clk(destination_clk), .rst_n(destination_rst_n), .d(request), .q(request_synced)
    );

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            acknowledge <= 1'b0;
            loaded <= 1'b0;
        end else begin
            loaded <= request_synced && !acknowledge;
            acknowledge <= request_synced;
        end
    end

    // The copy also loads on the clock edges seen in reset, and the word is passed
    // straight through until then, so the destination never reads an unloaded copy.
    always_ff @(posedge destination_clk) begin
        if (!destination_rst_n || (request_synced && !acknowledge)) copy <= held;
    end

    assign destination_word = destination_rst_n ? copy : held;
endmodule
