// Drives cosim_clock with the edge pattern named by +pattern= and prints the rising edges passed on
`timescale 1ps/1ps

module cosim_clock_tb;

    logic clk_in = 1'b0;
    logic clk;
    int rises = 0;
    string pattern;

    cosim_clock clock (.clk_in(clk_in), .clk(clk));

    always @(posedge clk) rises++;

    initial begin
        if (!$value$plusargs("pattern=%s", pattern)) pattern = "clean";
        repeat (10) begin
            #5000;
            clk_in = 1'b1;
            if (pattern == "repeated") begin
                // the same rising edge handed over again 8 ps later
                #8 clk_in = 1'b0;
                clk_in = 1'b1;
            end else if (pattern == "bounce") begin
                #3 clk_in = 1'b0;
                #5 clk_in = 1'b1;
            end
            #5000;
            clk_in = 1'b0;
        end
        #1000;
        $display("rises = %0d", rises);
        $finish;
    end

endmodule
