// ==============================================================================
//  gieclk_clock_gate.sv - latch-based clock gate
// ==============================================================================

module gieclk_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    // The latch is open only while clk is low, so an enable that changes
    // during the high phase cannot cut or stretch a pulse already under way.
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign clk_gated = clk & enable_latched;

endmodule
