`timescale 1ps/1ps

// Latch-based clock gate: the enable is taken while the clock is low, so no glitch reaches the
// gated clock when it changes during the high phase.
module meisa_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
