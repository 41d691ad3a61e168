// ----------------------------------------------------------------------------
//  latch.sv    a level-sensitive hold that synthesis must refuse
// ----------------------------------------------------------------------------

module latch (
    input  logic gate,
    input  logic d,
    output logic q
);

    always_latch
        if (gate)
            q = d;

endmodule
