`timescale 1ns/1ps

// Calibration yield: the controller calibrates the model once for each group of eight offsets
// read from +offsets=FILE, and every column's final code and residual offset is printed.
module meisa_yield_bench;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        cal, ready;
    logic [39:0] trim;
    logic [7:0]  sa_out, dout;

    meisa_ctrl controller (.clk(clk), .rst_n(rst_n), .sa_out(sa_out), .cal(cal), .ready(ready), .trim(trim));
    meisa_model core (.clk(clk), .rst_n(rst_n), .ce(1'b0), .we(1'b0), .addr(4'd0), .din(8'd0),
                      .cal(cal), .ready(ready), .trim(trim), .sa_out(sa_out), .dout(dout));

    always #5 clk = !clk;

    initial begin
        string path;
        int file, count, group, column;
        real offsets [0:7];
        bit done;

        if (!$value$plusargs("offsets=%s", path)) $fatal(1, "meisa_yield_bench: no +offsets=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "meisa_yield_bench: cannot open %s", path);
        group = 0;
        done = 0;
        #1;
        while (!done) begin
            for (column = 0; column < 8; column++) begin
                count = $fscanf(file, "%f", offsets[column]);
                if (count != 1) begin
                    if (column != 0 || !$feof(file)) $fatal(1, "meisa_yield_bench: %s ends inside group %0d", path, group);
                    done = 1;
                    break;
                end
            end
            if (done) break;

            // offsets written before reset is released
            @(negedge clk);
            rst_n = 1'b0;
            for (column = 0; column < 8; column++) core.untrimmed_mv[column] = offsets[column];
            @(negedge clk);
            rst_n = 1'b1;
            fork
                wait (ready === 1'b1);
                #2000 $fatal(1, "meisa_yield_bench: group %0d not calibrated after 2 us", group);
            join_any
            disable fork;
            @(negedge clk);
            for (column = 0; column < 8; column++)
                $display("column %0d code %0d residual_mv %.4f", 8 * group + column, trim[5 * column +: 5], core.offset_mv(column));
            group++;
        end
        $display("groups = %0d", group);
        $finish;
    end

endmodule
