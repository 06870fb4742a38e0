`timescale 1ns/1ps

// Model read bench: calibration through the controller, two writes and three reads. The access
// time is the larger of the last two reads, each of which changes every bit of dout.
module meisa_read_bench;

    logic        clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [7:0]  din = 8'd0;
    logic        cal, ready;
    logic [39:0] trim;
    logic [7:0]  sa_out, dout;

    int   reads = 0, reads_ok = 0;
    real  access_ns = 0.0;

    meisa_ctrl controller (.clk(clk), .rst_n(rst_n), .sa_out(sa_out), .cal(cal), .ready(ready), .trim(trim));
    meisa_model core (.*);

    always #5 clk = !clk;

    task automatic access(input logic write, input logic [3:0] word, input logic [7:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        addr = word;
        din = data;
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
    endtask

    // a read and the time its word reaches dout after the edge
    task automatic read(input logic [3:0] word, input logic [7:0] expected, input bit timed);
        realtime rise;
        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        addr = word;
        @(posedge clk);
        rise = $realtime;
        fork
            wait (dout === expected);
            #5;
        join_any
        disable fork;
        reads++;
        if (dout === expected) begin
            reads_ok++;
            if (timed && $realtime - rise > access_ns) access_ns = $realtime - rise;
        end else begin
            $display("read of word %0d gave %h, not %h", word, dout, expected);
        end
        @(negedge clk);
        ce = 1'b0;
    endtask

    initial begin
        #12 rst_n = 1'b1;
        fork
            wait (ready === 1'b1);
            #2000 $fatal(1, "meisa_read_bench: no ready after 2 us");
        join_any
        disable fork;
        @(negedge clk);
        $display("trim codes %0d %0d %0d %0d %0d %0d %0d %0d", trim[4:0], trim[9:5], trim[14:10], trim[19:15],
                 trim[24:20], trim[29:25], trim[34:30], trim[39:35]);
        access(1'b1, 4'd3, 8'ha5);
        access(1'b1, 4'd2, 8'h5a);
        read(4'd3, 8'ha5, 1'b0);
        read(4'd2, 8'h5a, 1'b1);
        read(4'd3, 8'ha5, 1'b1);
        $display("model_reads = %0d", reads);
        $display("model_reads_ok = %0d", reads_ok);
        $display("model_access_ns = %.4f", access_ns);
        $finish;
    end

endmodule
