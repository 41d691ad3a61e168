// ----------------------------------------------------------------------------
//  snib_phase.sv    fine count from the div8 Johnson state
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_phase #(
    parameter int FINE_BITS = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [3:0]           ph,
    input  logic                 clear,
    input  logic                 enable,
    output logic [FINE_BITS-1:0] fine,
    output logic                 slip
);

    logic [3:0] state;
    logic       upper;
    logic [2:0] index;
    logic [2:0] index_last;
    logic [2:0] anchor;
    logic [2:0] step;
    logic [2:0] offset;
    logic [3:0] advance;

    snib_sync #(.WIDTH(4)) u_sync (.clk(clk), .rst_n(rst_n), .d(ph), .q(state));

    assign upper = state[3];

    // Johnson state to phase
    // 0000 0001 0011 0111 1111 1110 1100 1000 are phases 0 to 7 (ph3..ph0).
    always_comb begin
        case (state)
            4'b0000: index = 3'd0;
            4'b0001: index = 3'd1;
            4'b0011: index = 3'd2;
            4'b0111: index = 3'd3;
            4'b1111: index = 3'd4;
            4'b1110: index = 3'd5;
            4'b1100: index = 3'd6;
            4'b1000: index = 3'd7;
            default: index = upper ? 3'd4 : 3'd0;
        endcase
    end

    // unwrap around eight steps a reference cycle
    assign step    = index - index_last;
    assign advance = 4'd8 + {step[2], step};
    assign offset  = index - anchor;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index_last <= '0;
            anchor     <= '0;
            fine       <= '0;
            slip       <= 1'b0;
        end else begin
            index_last <= index;
            if (clear) begin
                anchor <= index;
                fine   <= '0;
                slip   <= 1'b0;
            end else if (enable) begin
                fine <= fine + FINE_BITS'(advance);
                if (offset != 3'd0 && offset != 3'd1 && offset != 3'd7)
                    slip <= 1'b1;
            end
        end
    end

endmodule
