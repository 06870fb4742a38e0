// A testbench with one failed check out of three
`timescale 1ps/1ps

module logic_summary_tb;
    initial begin
        $display("FAIL code of column 2: expected 13, got 14");
        $display("checks = 3");
        $display("failures = 1");
        $finish;
    end
endmodule
