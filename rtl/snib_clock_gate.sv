// ----------------------------------------------------------------------------
//  snib_clock_gate.sv    integrated clock gate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // Synthesis takes the library's latch-based gate, so no latch is
    // inferred. Simulation uses the same latch in behaviour.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
