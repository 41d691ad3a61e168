// ----------------------------------------------------------------------------
//  snib_trim.sv    gain trim code from the V_lo and V_hi counts
// ----------------------------------------------------------------------------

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
    output logic [3:0]            code
);

    // ------------------------------------------------------------------------
    //  Widths
    // ------------------------------------------------------------------------

    localparam int MW = COUNT_BITS;              // middle count
    localparam int XW = 2 * MW + 6;              // UNIT_Q * m**2
    localparam int PW = XW + MW + 1;             // product register
    localparam int SW = 24;                      // signed working width

    typedef enum logic [2:0] {
        T_IDLE, T_SPAN, T_MULTIPLY, T_SCALE, T_DIVIDE, T_DONE
    } trim_state_t;

    trim_state_t           state;
    logic [MW-1:0]         middle;
    logic signed [SW-1:0]  difference;
    logic [PW-1:0]         product;
    logic [1:0]            pass;
    logic [5:0]            bit_count;
    logic [MW:0]           partial;
    logic [12:0]           unit;
    logic signed [SW-1:0]  remainder;
    logic [2:0]            quotient_bit;
    logic signed [SW-1:0]  span_lo;
    logic signed [SW-1:0]  span_hi;
    logic signed [SW-1:0]  numerator;
    logic signed [SW-1:0]  divisor;
    logic signed [SW-1:0]  shifted;
    logic signed [SW-1:0]  reduced;
    logic [MW:0]           sum;

    // ------------------------------------------------------------------------
    //  Datapath
    // ------------------------------------------------------------------------

    assign sum       = n_lo + n_hi;
    assign span_lo   = $signed(SW'(COUNT_TARGET)) - $signed(SW'(n_lo));
    assign span_hi   = $signed(SW'(n_hi)) - $signed(SW'(COUNT_TARGET));
    assign partial   = product[PW-2:XW] + (product[0] ? {1'b0, middle} : '0);
    assign unit      = 13'(product >> UNIT_SHIFT);
    assign divisor   = $signed(SW'(unit)) <<< 1;
    assign numerator = 2 * ($signed(SW'(TARGET_Q)) - 16 * difference)
                       + $signed(SW'(unit)) + $signed(SW'(c0)) * divisor;
    assign shifted   = divisor <<< (quotient_bit - 3'd1);
    assign reduced   = remainder - shifted;

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    // UNIT_Q * m**3 is formed by three shift-add passes of XW cycles, each
    // multiplying the low part of the product register by the middle count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= T_IDLE;
            middle       <= '0;
            difference   <= '0;
            product      <= '0;
            pass         <= '0;
            bit_count    <= '0;
            remainder    <= '0;
            quotient_bit <= '0;
            done         <= 1'b0;
            no_span      <= 1'b0;
            move_up      <= 1'b0;
            move_down    <= 1'b0;
            fail         <= 1'b0;
            code         <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                T_IDLE: begin
                    if (start) begin
                        middle     <= sum[MW:1];
                        difference <= $signed(SW'(n_hi)) - $signed(SW'(n_lo));
                        product    <= PW'(UNIT_Q);
                        pass       <= '0;
                        bit_count  <= '0;
                        state      <= T_SPAN;
                    end
                end

                T_SPAN: begin
                    no_span   <= (difference <= 0);
                    move_up   <= (difference > 0) && (4 * span_lo < difference);
                    move_down <= (difference > 0) && (4 * span_lo >= difference)
                                 && (4 * span_hi < difference);
                    state     <= T_MULTIPLY;
                end

                T_MULTIPLY: begin
                    product <= {1'b0, partial, product[XW-1:1]};
                    if (bit_count == 6'(XW - 1)) begin
                        bit_count <= '0;
                        pass      <= pass + 1'b1;
                        if (pass == 2'd2)
                            state <= T_SCALE;
                    end else begin
                        bit_count <= bit_count + 1'b1;
                    end
                end

                T_SCALE: begin
                    remainder    <= numerator;
                    quotient_bit <= 3'd4;
                    code         <= '0;
                    if (difference <= 0 || unit == 0 || numerator < 0
                        || numerator >= (divisor <<< 4)) begin
                        fail  <= 1'b1;
                        state <= T_DONE;
                    end else begin
                        fail  <= 1'b0;
                        state <= T_DIVIDE;
                    end
                end

                T_DIVIDE: begin
                    if (quotient_bit == 3'd0) begin
                        state <= T_DONE;
                    end else begin
                        if (reduced >= 0) begin
                            remainder                <= reduced;
                            code[quotient_bit - 3'd1] <= 1'b1;
                        end
                        quotient_bit <= quotient_bit - 3'd1;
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
