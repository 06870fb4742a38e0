// A testbench that does not compile
`timescale 1ps/1ps

module logic_syntax_error_tb;
    logic clk
    initial $finish;
endmodule
