// Clock input of a d_cosim shell. ngspice's Icarus bridge can hand Icarus the same rising edge
// twice when the analog solver rejects a time step after the clock's crossing: a 60 ns run of the
// macro bench's front end showed rising edges at 5.095 and 5.103 ns with no falling edge between,
// and the controller and the stimulus counted one cycle too many. The shell passes the clock on
// only when its level changes from the one last passed on and at least hold_ps after that change,
// which the 10 ns clock always satisfies.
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
