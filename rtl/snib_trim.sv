// ----------------------------------------------------------------------------
//  snib_trim.sv    gain trim code from the V_lo and V_hi counts
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_trim #(
    parameter int COUNT_BITS   = 14,
    parameter int COUNT_TARGET = 4096,
    parameter int TARGET_Q     = 1638,
    parameter int UNIT_Q       = 54,
    parameter int UNIT_SHIFT   = 36
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] n_lo,
    input  logic [COUNT_BITS-1:0] n_hi,
    input  logic [3:0]            c0,
    output logic                  done,
    output logic                  no_span,
    output logic                  move_up,
    output logic                  move_down,
    output logic                  fail,
    output logic                  thin,
    output logic [5:0]            margin,
    output logic [3:0]            code
);

    // ------------------------------------------------------------------------
    //  Widths
    // ------------------------------------------------------------------------

    localparam int MW = COUNT_BITS;              // middle count
    localparam int XW = 2 * MW + 6;              // UNIT_Q * m**2
    localparam int PW = XW + MW + 1;             // product register
    localparam int DW = COUNT_BITS + 1;          // signed difference
    localparam int NW = COUNT_BITS + 8;          // signed numerator
    localparam int RW = 18;                      // remainder after the range check

    typedef enum logic [3:0] {
        T_IDLE, T_LOAD, T_SPAN, T_MULTIPLY, T_BASE, T_OFFSET, T_RANGE, T_DIVIDE, T_DONE
    } trim_state_t;

    trim_state_t           state;
    logic [MW-1:0]         middle;
    logic signed [DW-1:0]  difference;
    logic signed [DW+2:0]  span_lo;
    logic signed [DW+2:0]  span_hi;
    logic                  low_side;
    logic signed [DW+2:0]  near;
    logic [PW-1:0]         product;
    logic [1:0]            pass;
    logic [5:0]            bit_count;
    logic [MW:0]           partial;
    logic [12:0]           unit;
    logic signed [NW-1:0]  numerator;
    logic [13:0]           divisor;
    logic [RW-1:0]         shifted;
    logic [RW-1:0]         remainder;
    logic [RW:0]           reduced;
    logic                  apply;
    logic [1:0]            step;
    logic [MW:0]           sum;
    logic                  active;
    logic                  trim_clk;

    // ------------------------------------------------------------------------
    //  Clock
    // ------------------------------------------------------------------------

    // The block runs about 120 cycles a calibration, so its clock is gated
    // off otherwise. done is held until one more edge clears it.
    assign active = start || state != T_IDLE || done;

    snib_clock_gate u_gate (.clk(clk), .enable(active), .gated_clk(trim_clk));

    // ------------------------------------------------------------------------
    //  Datapath
    // ------------------------------------------------------------------------

    assign sum     = n_lo + n_hi;

    // The spans are four times the steps from each end to 3.2 GHz. A band
    // that misses the quarter lies nearer the end that its move names.
    assign low_side = span_lo < difference;
    assign near     = low_side ? span_lo : span_hi;
    assign partial = product[PW-2:XW] + (product[0] ? {1'b0, middle} : '0);
    assign unit    = 13'(product >> UNIT_SHIFT);

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    // UNIT_Q * m**3 is formed by three shift-add passes of XW cycles, each
    // multiplying the low part of the product register by the middle count.
    // The rest runs one add or compare a cycle to keep within a clk_ref period.
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= T_IDLE;
            middle     <= '0;
            difference <= '0;
            span_lo    <= '0;
            span_hi    <= '0;
            product    <= '0;
            pass       <= '0;
            bit_count  <= '0;
            numerator  <= '0;
            divisor    <= '0;
            shifted    <= '0;
            remainder  <= '0;
            reduced    <= '0;
            apply      <= 1'b0;
            step       <= '0;
            done       <= 1'b0;
            no_span    <= 1'b0;
            move_up    <= 1'b0;
            move_down  <= 1'b0;
            fail       <= 1'b0;
            thin       <= 1'b0;
            margin     <= '0;
            code       <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                T_IDLE: if (start) begin
                    middle     <= sum[MW:1];
                    difference <= $signed({1'b0, n_hi}) - $signed({1'b0, n_lo});
                    span_lo    <= 4 * ($signed((DW+3)'(COUNT_TARGET)) - $signed((DW+3)'(n_lo)));
                    span_hi    <= 4 * ($signed((DW+3)'(n_hi)) - $signed((DW+3)'(COUNT_TARGET)));
                    product    <= PW'(UNIT_Q);
                    pass       <= '0;
                    bit_count  <= '0;
                    state      <= T_LOAD;
                end

                // Span check and numerator base. thin marks 3.2 GHz less than a
                // sixteenth of D inside the nearer end, and margin gives the
                // steps to it, held at 63, above a quarter of any D whose code
                // lies in 0 to 15. Both are read only with a move.
                T_LOAD: begin
                    no_span   <= (difference <= 0);
                    move_up   <= (difference > 0) && low_side;
                    move_down <= (difference > 0) && !low_side && (span_hi < difference);
                    thin      <= 4 * near < difference;
                    margin    <= (near < 0) ? '0 : (near >= 4 * 63) ? 6'd63 : 6'(near >>> 2);
                    numerator <= $signed(NW'(2 * TARGET_Q)) - 32 * NW'(difference);
                    state     <= T_MULTIPLY;
                end

                T_MULTIPLY: begin
                    product <= {1'b0, partial, product[XW-1:1]};
                    if (bit_count == 6'(XW - 1)) begin
                        bit_count <= '0;
                        pass      <= pass + 1'b1;
                        if (pass == 2'd2)
                            state <= T_BASE;
                    end else begin
                        bit_count <= bit_count + 1'b1;
                    end
                end

                T_BASE: begin
                    numerator <= numerator + $signed(NW'(unit));
                    divisor   <= {unit, 1'b0};
                    step      <= '0;
                    code      <= '0;
                    if (difference <= 0 || unit == 0) begin
                        fail  <= 1'b1;
                        state <= T_DONE;
                    end else begin
                        fail  <= 1'b0;
                        state <= T_OFFSET;
                    end
                end

                // add c0 times the divisor
                T_OFFSET: begin
                    if (c0[step])
                        numerator <= numerator + $signed(NW'({divisor, 3'b0} >> (2'd3 - step)));
                    step <= step + 1'b1;
                    if (step == 2'd3)
                        state <= T_RANGE;
                end

                T_RANGE: begin
                    remainder <= RW'(numerator);
                    shifted   <= RW'({divisor, 3'b0});
                    apply     <= 1'b0;
                    if (numerator < 0 || numerator >= $signed(NW'({divisor, 4'b0}))) begin
                        fail  <= 1'b1;
                        state <= T_DONE;
                    end else begin
                        state <= T_DIVIDE;
                    end
                end

                // restoring division, MSB first
                T_DIVIDE: begin
                    apply <= !apply;
                    if (!apply) begin
                        reduced <= {1'b0, remainder} - {1'b0, shifted};
                    end else begin
                        if (!reduced[RW])
                            remainder <= reduced[RW-1:0];
                        code    <= {code[2:0], !reduced[RW]};
                        shifted <= shifted >> 1;
                        step    <= step + 1'b1;
                        if (step == 2'd3)
                            state <= T_DONE;
                    end
                end

                T_DONE: begin
                    done  <= 1'b1;
                    state <= T_IDLE;
                end

                default: state <= T_IDLE;
            endcase
        end
    end

endmodule
