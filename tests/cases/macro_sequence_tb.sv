// Runs the macro stimulus against a controller that raises ready 300 ps after edge 35 and prints
// what each rising edge samples
`timescale 1ps/1ps

module macro_sequence_tb;

    logic       clk = 1'b0;
    logic       ready = 1'b0;
    logic       rst_n, ce, we;
    logic [3:0] addr;
    logic [7:0] din;
    int         edge_index = 0;

    macro_sequence stimulus (
        .clk(clk), .ready(ready), .rst_n(rst_n), .ce(ce), .we(we), .addr(addr), .din(din)
    );

    initial begin
        #5000;
        repeat (105) begin
            clk = 1'b1;
            $display("edge %0d rst_n %0d ce %0d we %0d addr %0d din %0d ready %0d", edge_index, rst_n, ce, we, addr, din, ready);
            if (edge_index == 35) ready <= #300 1'b1;
            edge_index++;
            #5000 clk = 1'b0;
            #5000;
        end
        $finish;
    end

endmodule
