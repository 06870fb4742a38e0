// Reset test: controller and core model outputs known at every clock edge
`timescale 1ps/1ps

module meisa_reset_tb;

    localparam int PERIOD = 10000;
    localparam int CALIBRATION_LIMIT = 40;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        ce = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [7:0]  din = 8'd0;
    logic        cal, ready;
    logic [39:0] trim;
    logic [7:0]  sa_out, dout;

    int unknown_outputs = 0;
    int judged_edges = 0;
    bit judging = 1'b0;
    bit latch_judged = 1'b0;
    int rises_after_release = 0;
    bit released = 1'b0;

    always #(PERIOD / 2) clk = !clk;

    // A bench that hangs must not end without its summary
    initial begin
        #(PERIOD * 1000);
        $fatal(1, "no summary after 1000 cycles");
    end

    meisa_ctrl controller (.clk(clk), .rst_n(rst_n), .sa_out(sa_out), .cal(cal), .ready(ready), .trim(trim));

    meisa_model model (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we), .addr(addr), .din(din),
        .cal(cal), .ready(ready), .trim(trim), .sa_out(sa_out), .dout(dout)
    );

    task automatic judge(input string signal, input string edge_name, input string value, input logic unknown);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("UNKNOWN %s at the %s edge at %0t ps: %s", signal, edge_name, $time, value);
        end
    endtask

    // Controller outputs are judged from the first edge after reset is asserted. The amplifiers
    // first fire on the first rising edge after release, so the output latch that drives sa_out
    // and dout holds its power-up state until then. Both are judged from the falling edge after
    // that firing on, dout included: it buffers the same latch, and before the first read it
    // holds the last calibration decision.
    task automatic judge_all(input string edge_name);
        if (!judging) return;
        judged_edges++;
        judge("cal", edge_name, $sformatf("%h", cal), (^cal) === 1'bx);
        judge("ready", edge_name, $sformatf("%h", ready), (^ready) === 1'bx);
        judge("trim", edge_name, $sformatf("%h", trim), (^trim) === 1'bx);
        if (latch_judged) begin
            judge("sa_out", edge_name, $sformatf("%h", sa_out), (^sa_out) === 1'bx);
            judge("dout", edge_name, $sformatf("%h", dout), (^dout) === 1'bx);
        end
    endtask

    always @(posedge clk) begin
        judge_all("rising");
        if (released) begin
            rises_after_release++;
            if (rises_after_release == 1) latch_judged <= 1'b1;
        end
    end

    always @(negedge clk) judge_all("falling");

    // Inputs change on the falling edge, half a cycle ahead of the edge that samples them.
    task automatic access(input logic write, input logic [3:0] word, input logic [7:0] data);
        ce = 1'b1;
        we = write;
        addr = word;
        din = data;
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
    endtask

    task automatic wait_ready();
        int edges;
        edges = 0;
        while (ready !== 1'b1 && edges < CALIBRATION_LIMIT) begin
            @(negedge clk);
            edges++;
        end
        if (ready !== 1'b1) begin
            unknown_outputs++;
            $display("NOT READY %0d cycles after the release of reset", CALIBRATION_LIMIT);
        end
    endtask

    initial begin
        #1000;
        rst_n = 1'b0;
        judging = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        released = 1'b1;
        wait_ready();

        // A write and two reads of the written word
        access(1'b1, 4'd6, 8'h96);
        access(1'b0, 4'd6, 8'h00);
        repeat (2) @(negedge clk);
        access(1'b0, 4'd6, 8'h00);

        // Reset while in use, and a second calibration
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait_ready();
        access(1'b0, 4'd6, 8'h00);
        repeat (2) @(negedge clk);

        $display("judged_edges = %0d", judged_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
