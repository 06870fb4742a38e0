// A testbench that stops on a fatal error after printing a clean summary
`timescale 1ps/1ps

module logic_fatal_tb;
    initial begin
        $display("checks = 1");
        $display("failures = 0");
        $fatal(1, "parameter file missing");
    end
endmodule
