// Clock input of a d_cosim shell
`timescale 1ps/1ps

module cosim_clock #(
    parameter int hold_ps = 1000
) (
    input  logic clk_in,
    output logic clk
);

    time last_change;

    initial begin
        clk = 1'b0;
        last_change = 0;
    end

    // When the analog solver rejects a step just after the clock's crossing, the Icarus bridge
    // can hand us the same rising edge again (seen at 5.095 and 5.103 ns with no falling edge
    // between). We pass a change on only when the level differs from the last one passed on and
    // hold_ps have gone by since, which the 10 ns clock always allows.
    always @(clk_in) begin
        if (clk_in === 1'b1 && clk === 1'b0 && $time - last_change >= hold_ps) begin
            clk = 1'b1;
            last_change = $time;
        end else if (clk_in === 1'b0 && clk === 1'b1 && $time - last_change >= hold_ps) begin
            clk = 1'b0;
            last_change = $time;
        end
    end

endmodule
