`timescale 1ns/1ps

// Model alone: trims at code 16, a write of a5 to word 3 and a read, with the time dout changes
module model_check_tb;

    logic        clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [7:0]  din = 8'd0;
    logic        cal = 1'b0, ready = 1'b1;
    logic [39:0] trim = {8{5'd16}};
    logic [7:0]  sa_out, dout;
    realtime     rise;

    meisa_model core (.*);

    always #5 clk = !clk;

    initial begin
        #12 rst_n = 1'b1;
        @(negedge clk);
        ce = 1'b1;
        we = 1'b1;
        addr = 4'd3;
        din = 8'ha5;
        @(negedge clk);
        we = 1'b0;
        @(posedge clk);
        rise = $realtime;
        @(dout);
        $display("dout_delay_ns = %.4f", $realtime - rise);
        #0.001;
        $display("dout = %h", dout);
        @(negedge clk);
        ce = 1'b0;
        $finish;
    end

endmodule
