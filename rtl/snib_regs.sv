// ----------------------------------------------------------------------------
//  snib_regs.sv    serial port and register block
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_regs #(
    parameter logic [7:0] ID_VALUE = 8'h53
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_sclk,
    input  logic        reg_csn,
    input  logic        reg_mosi,
    output logic        reg_miso,

    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        lol_set,
    input  logic [3:0]  band_now,
    input  logic [3:0]  trim_now,
    input  logic [15:0] count,
    input  logic [7:0]  kmeas,

    output logic        start,
    output logic        auto_recal,
    output logic        manual,
    output logic [3:0]  band_reg,
    output logic [3:0]  trim_reg
);

    // ------------------------------------------------------------------------
    //  Register map
    // ------------------------------------------------------------------------

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_STATUS = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_COUNT0 = 3'd4;
    localparam logic [2:0] ADDR_COUNT1 = 3'd5;
    localparam logic [2:0] ADDR_KMEAS  = 3'd6;
    localparam logic [2:0] ADDR_ID     = 3'd7;

    localparam int FRAME_BITS = 16;

    logic        sclk;
    logic        csn;
    logic        mosi;
    logic        sclk_last;
    logic        csn_last;
    logic        sclk_rise;
    logic        sclk_fall;
    logic        frame_end;
    logic [15:0] shift_in;
    logic [15:0] shift_next;
    logic [4:0]  bit_count;
    logic [7:0]  shift_out;
    logic [7:0]  read_data;
    logic [7:0]  read_latched;
    logic [7:0]  count_high_pending;
    logic [7:0]  count_high;
    logic        loss_of_lock;
    logic        write_frame;
    logic        active;
    logic        frame_clk;
    logic [2:0]  frame_address;
    logic [2:0]  read_address;
    logic [7:0]  count_low;
    logic [7:0]  frame_data;

    snib_sync #(.WIDTH(3)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({reg_sclk, reg_csn, reg_mosi}),
        .q     ({sclk, csn, mosi})
    );

    assign sclk_rise  = ~csn & sclk & ~sclk_last;
    assign sclk_fall  = ~csn & ~sclk & sclk_last;
    assign frame_end  = csn & ~csn_last;
    assign shift_next = {shift_in[14:0], mosi};

    assign write_frame   = shift_in[15];
    assign frame_address = shift_in[14:12];
    assign frame_data    = shift_in[7:0];
    assign read_address  = shift_next[6:4];
    assign count_low     = count[7:0];

    // ------------------------------------------------------------------------
    //  Read data
    // ------------------------------------------------------------------------

    always_comb begin
        case (read_address)
            ADDR_CTRL:   read_data = {5'b0, manual, auto_recal, 1'b0};
            ADDR_STATUS: read_data = {4'b0, loss_of_lock, cal_fail, cal_done, lock};
            ADDR_BAND:   read_data = {4'b0, band_now};
            ADDR_TRIM:   read_data = {4'b0, trim_now};
            ADDR_COUNT0: read_data = count_low;
            ADDR_COUNT1: read_data = count_high;
            ADDR_KMEAS:  read_data = kmeas;
            default:     read_data = ID_VALUE;
        endcase
    end

    assign reg_miso = shift_out[7];

    // ------------------------------------------------------------------------
    //  Frame
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_last <= 1'b0;
            csn_last  <= 1'b1;
        end else begin
            sclk_last <= sclk;
            csn_last  <= csn;
        end
    end

    // The frame logic and the registers are clocked only during a frame,
    // its end and the cycles that set or clear a pulse.
    assign active = !csn || !csn_last || start || lol_set;

    snib_clock_gate u_gate (.clk(clk), .enable(active), .gated_clk(frame_clk));

    // Only a frame of exactly 16 bits acts, and only when reg_csn rises, so
    // a frame cut short or overlong leaves every register unchanged.
    always_ff @(posedge frame_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_in           <= '0;
            bit_count          <= '0;
            shift_out          <= '0;
            read_latched       <= '0;
            count_high_pending <= '0;
            count_high         <= '0;
            loss_of_lock       <= 1'b0;
            start              <= 1'b0;
            auto_recal         <= 1'b0;
            manual             <= 1'b0;
            band_reg           <= '0;
            trim_reg           <= 4'd8;
        end else begin
            start <= 1'b0;

            // shift
            if (csn) begin
                bit_count <= '0;
                shift_out <= '0;
            end else if (sclk_rise) begin
                shift_in <= shift_next;
                if (bit_count != 5'd31)
                    bit_count <= bit_count + 1'b1;
                if (bit_count == 5'd7) begin
                    shift_out          <= shift_next[7] ? 8'b0 : read_data;
                    read_latched       <= read_data;
                    count_high_pending <= count[15:8];
                end
            end else if (sclk_fall && bit_count >= 5'd9) begin
                shift_out <= {shift_out[6:0], 1'b0};
            end

            // commit
            if (frame_end && bit_count == 5'(FRAME_BITS)) begin
                if (write_frame) begin
                    case (frame_address)
                        ADDR_CTRL: begin
                            start      <= frame_data[0];
                            auto_recal <= frame_data[1];
                            manual     <= frame_data[2];
                        end
                        ADDR_BAND: band_reg <= frame_data[3:0];
                        ADDR_TRIM: trim_reg <= frame_data[3:0];
                        default: ;
                    endcase
                end else if (frame_address == ADDR_COUNT0) begin
                    count_high <= count_high_pending;
                end
            end

            // sticky loss of lock
            if (lol_set)
                loss_of_lock <= 1'b1;
            else if (frame_end && bit_count == 5'(FRAME_BITS) && !write_frame
                     && frame_address == ADDR_STATUS && read_latched[3])
                loss_of_lock <= 1'b0;
        end
    end

endmodule
