// APB register block of the synthesizer, clocked by the reference.
module apb_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CONTROL
    output logic        enable,
    output logic        standby,
    output logic        go,             // one cycle
    output logic        cancel_en,
    output logic        lms_en,
    output logic        mdac4,
    output logic        band_manual,
    output logic [4:0]  n_int,
    output logic [15:0] fraction,
    output logic        divide_written, // one cycle, accepted writes only
    output logic [5:0]  band_request,
    output logic [5:0]  seed_up,
    output logic [5:0]  seed_dn,
    output logic        trim_written,   // one cycle
    output logic [7:0]  lock_window,
    output logic [11:0] overspeed,
    output logic [3:0]  step_shift,
    output logic [15:0] gain_target,

    // PUMP CODES
    input  logic [5:0]  band,
    output logic [5:0]  icp,
    input  logic        icp_write,
    input  logic [5:0]  icp_write_band,
    input  logic [5:0]  icp_write_code,

    // STATUS
    input  logic        locked,
    input  logic        slip_while_locked,
    input  logic        cal_fail,
    input  logic        search_fail,
    input  logic [3:0]  state,
    input  logic [7:0]  standby_tap,
    input  logic [5:0]  trim_up,
    input  logic [5:0]  trim_dn,
    output logic        lock_lost
);
    localparam logic [7:0] CTRL = 8'h00, DIVIDE = 8'h04, BAND = 8'h08, TRIM = 8'h0C;
    localparam logic [7:0] ICP_FIRST = 8'h10, ICP_LAST = 8'h4C;
    localparam logic [7:0] LOCK = 8'h50, LMS = 8'h54, GAIN = 8'h58, STATUS = 8'h5C;

    // Writable bits of each register; any other bit written as one is refused.
    localparam logic [31:0] CTRL_BITS = 32'h0000_007F;
    localparam logic [31:0] DIVIDE_BITS = 32'h001F_FFFF;
    localparam logic [31:0] BAND_BITS = 32'h0000_003F;
    localparam logic [31:0] TRIM_BITS = 32'h0000_3F3F;
    localparam logic [31:0] ICP_BITS = 32'h3F3F_3F3F;
    localparam logic [31:0] LOCK_BITS = 32'h000F_FFFF;
    localparam logic [31:0] LMS_BITS = 32'h0000_000F;
    localparam logic [31:0] GAIN_BITS = 32'h0000_FFFF;
    localparam logic [31:0] STATUS_BITS = 32'h00FF_0F1F;

    // 10.0 and 19 + 13107/65536 in units of 2^-16
    localparam logic [20:0] RATIO_LOW = 21'd655360;
    localparam logic [20:0] RATIO_HIGH = 21'd1258291;

    logic [5:0] icp_table [64];
    logic bad_write;

    logic write, read, mapped, reserved, icp_address;
    logic [31:0] writable;
    logic [3:0] icp_register;
    logic [4:0] new_integer;
    logic signed [21:0] new_ratio;
    logic divide_bad;
    logic refused;
    logic [31:0] read_word;

    assign pready = 1'b1;
    assign write = psel && penable && pwrite;
    assign read = psel && penable && !pwrite;

    // DECODE
    assign icp_address = paddr >= ICP_FIRST && paddr <= ICP_LAST && paddr[1:0] == 2'b00;
    assign icp_register = 4'((paddr - ICP_FIRST) >> 2);

    always_comb begin
        mapped = 1'b1;
        case (paddr)
            CTRL:    writable = CTRL_BITS;
            DIVIDE:  writable = DIVIDE_BITS;
            BAND:    writable = BAND_BITS;
            TRIM:    writable = TRIM_BITS;
            LOCK:    writable = LOCK_BITS;
            LMS:     writable = LMS_BITS;
            GAIN:    writable = GAIN_BITS;
            STATUS:  writable = STATUS_BITS;
            default: begin
                writable = icp_address ? ICP_BITS : '0;
                mapped = icp_address;
            end
        endcase
    end

    assign reserved = (pwdata & ~writable) != '0;

    // RATIO CHECK
    assign new_integer = pwdata[20:16];
    assign new_ratio = 22'(signed'({1'b0, new_integer, 16'b0})) + 22'(signed'(pwdata[15:0]));
    assign divide_bad = new_integer < 5'd10 || new_integer > 5'd19
                     || new_ratio < signed'({1'b0, RATIO_LOW}) || new_ratio > signed'({1'b0, RATIO_HIGH});

    assign refused = !mapped || (write && reserved) || (write && paddr == DIVIDE && divide_bad);
    assign pslverr = psel && penable && refused;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            standby <= 1'b0;
            go <= 1'b0;
            cancel_en <= 1'b1;
            lms_en <= 1'b1;
            mdac4 <= 1'b0;
            band_manual <= 1'b0;
            n_int <= 5'd19;
            fraction <= 16'd13107;
            divide_written <= 1'b0;
            band_request <= '0;
            seed_up <= 6'd32;
            seed_dn <= 6'd32;
            trim_written <= 1'b0;
            lock_window <= 8'd64;
            overspeed <= 12'd800;
            step_shift <= 4'd4;
            gain_target <= 16'd288;
            lock_lost <= 1'b0;
            bad_write <= 1'b0;
            for (int i = 0; i < 64; i++) icp_table[i] <= 6'd32;
        end else begin
            go <= 1'b0;
            divide_written <= 1'b0;
            trim_written <= 1'b0;

            if (write && !refused) begin
                case (paddr)
                    CTRL: begin
                        enable <= pwdata[0];
                        standby <= pwdata[1];
                        go <= pwdata[2];
                        cancel_en <= pwdata[3];
                        lms_en <= pwdata[4];
                        mdac4 <= pwdata[5];
                        band_manual <= pwdata[6];
                    end
                    DIVIDE: begin
                        n_int <= new_integer;
                        fraction <= pwdata[15:0];
                        divide_written <= 1'b1;
                    end
                    BAND: band_request <= pwdata[5:0];
                    TRIM: begin
                        seed_up <= pwdata[5:0];
                        seed_dn <= pwdata[13:8];
                        trim_written <= 1'b1;
                    end
                    LOCK: begin
                        lock_window <= pwdata[7:0];
                        overspeed <= pwdata[19:8];
                    end
                    LMS: step_shift <= pwdata[3:0];
                    GAIN: gain_target <= pwdata[15:0];
                    default: ;
                endcase
                if (icp_address) begin
                    icp_table[{icp_register, 2'd0}] <= pwdata[5:0];
                    icp_table[{icp_register, 2'd1}] <= pwdata[13:8];
                    icp_table[{icp_register, 2'd2}] <= pwdata[21:16];
                    icp_table[{icp_register, 2'd3}] <= pwdata[29:24];
                end
            end

            // The measured code wins over a write to the same register in the same cycle.
            if (icp_write) icp_table[icp_write_band] <= icp_write_code;

            // STICKY STATUS
            if (slip_while_locked) lock_lost <= 1'b1;
            else if (write && !refused && paddr == STATUS && pwdata[1]) lock_lost <= 1'b0;

            if (write && refused && mapped) bad_write <= 1'b1;
            else if (write && !refused && paddr == STATUS && pwdata[4]) bad_write <= 1'b0;
        end
    end

    assign icp = icp_table[band];

    // READS
    always_comb begin
        case (paddr)
            CTRL:    read_word = {25'b0, band_manual, mdac4, lms_en, cancel_en, 1'b0, standby, enable};
            DIVIDE:  read_word = {11'b0, n_int, fraction};
            BAND:    read_word = {26'b0, band};
            TRIM:    read_word = {18'b0, trim_dn, 2'b0, trim_up};
            LOCK:    read_word = {12'b0, overspeed, lock_window};
            LMS:     read_word = {28'b0, step_shift};
            GAIN:    read_word = {16'b0, gain_target};
            STATUS:  read_word = {8'b0, standby_tap, 4'b0, state, 3'b0, bad_write, search_fail,
                                  cal_fail, lock_lost, locked};
            default: read_word = icp_address
                ? {2'b0, icp_table[{icp_register, 2'd3}], 2'b0, icp_table[{icp_register, 2'd2}],
                   2'b0, icp_table[{icp_register, 2'd1}], 2'b0, icp_table[{icp_register, 2'd0}]}
                : '0;
        endcase
    end

    assign prdata = read ? read_word : '0;
endmodule
