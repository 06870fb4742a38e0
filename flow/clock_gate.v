// Flow view of meisa_clock_gate: the kit's integrated clock gate (latch and AND in one cell)
module meisa_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    OPENROAD_CLKGATE icg (.CK(clk), .E(enable), .GCK(gated_clk));

endmodule
