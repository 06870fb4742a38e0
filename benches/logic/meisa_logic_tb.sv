// Self-checking bench of the calibration controller around the core model
`timescale 1ps/1ps

module meisa_logic_tb;

    localparam int PERIOD = 10000;
    localparam int EDGES_TO_READY = 32;
    localparam int CALIBRATION_LIMIT = 40;
    localparam logic [3:0] EARLY_WORD = 4'd3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [7:0]  din = 8'd0;
    logic        cal, ready;
    logic [39:0] trim;
    logic [7:0]  sa_out, dout;

    logic        votes_cal, votes_ready;
    logic [39:0] votes_trim;
    logic [7:0]  votes_sa_out = 8'd0;

    int checks = 0;
    int failures = 0;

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

    // Split votes
    // A second controller runs against amplifiers whose offset sits in their noise at one code:
    // below it they favour bl, above it blb, and at it a set number of the five counted firings
    // favour bl. The noiseless model always votes 5 to 0, so only this source tells a
    // majority of 3 from one of 2 or 4. Firings follow the model's timing, one a cycle from the
    // first edge after release, and the first firing on each new code, which the controller drops,
    // goes against the counted majority.
    meisa_ctrl votes_controller (
        .clk(clk), .rst_n(rst_n), .sa_out(votes_sa_out), .cal(votes_cal), .ready(votes_ready), .trim(votes_trim)
    );

    // No split sits at code 16: the first trial also collects the firings of the two
    // synchroniser edges.
    int unsigned band_code [0:7] = '{15, 15, 5, 27, 1, 31, 20, 12};
    int unsigned band_votes [0:7] = '{2, 3, 2, 3, 2, 3, 1, 4};

    // counted firings 1 to 5 as bits 4 to 0, for 0 to 5 votes for bl
    logic [4:0] vote_pattern [0:5] = '{5'b00000, 5'b00100, 5'b01010, 5'b10101, 5'b11011, 5'b11111};

    int unsigned firing [0:7];
    logic [4:0] last_code [0:7];

    function automatic logic band_decision(int column, int unsigned code, int unsigned index);
        if (code < band_code[column]) return 1'b1;
        if (code > band_code[column]) return 1'b0;
        if (index == 0 || index > 5) return band_votes[column] < 3;
        return vote_pattern[band_votes[column]][5 - index];
    endfunction

    always @(posedge clk) begin
        if (rst_n === 1'b1 && votes_cal === 1'b1) begin
            #1000;
            for (int column = 0; column < 8; column++) begin
                logic [4:0] code;
                code = votes_trim[5 * column +: 5];
                if (code !== last_code[column]) firing[column] = 0;
                else firing[column]++;
                last_code[column] = code;
                votes_sa_out[column] <= #250 band_decision(column, code, firing[column]);
            end
        end
    end

    function automatic int unsigned votes_expected(int column);
        if (band_votes[column] >= 3) return band_code[column];
        return band_code[column] - 1;
    endfunction

    // Checks
    task automatic check_value(input string what, input logic [63:0] expected, input logic [63:0] got);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: expected 'h%0h, got 'h%0h", what, expected, got);
        end
    endtask

    task automatic check_count(input string what, input int expected, input int got);
        checks++;
        if (got != expected) begin
            failures++;
            $display("FAIL %s: expected %0d, got %0d", what, expected, got);
        end
    endtask

    // The search ends on the highest code whose offset is still below zero, which leaves a
    // residual between one step below zero and zero.
    function automatic int unsigned search_code(real offset_mv, real step_mv);
        int code;
        code = int'($ceil(15.5 - offset_mv / step_mv)) - 1;
        if (code < 0) code = 0;
        if (code > 31) code = 31;
        return code;
    endfunction

    // offsets and step of the present calibration
    real offsets [0:7];
    real step_mv;

    task automatic check_codes(input string what);
        $display("%s codes %0d %0d %0d %0d %0d %0d %0d %0d, split votes %0d %0d %0d %0d %0d %0d %0d %0d", what,
                 trim[4:0], trim[9:5], trim[14:10], trim[19:15], trim[24:20], trim[29:25], trim[34:30], trim[39:35],
                 votes_trim[4:0], votes_trim[9:5], votes_trim[14:10], votes_trim[19:15],
                 votes_trim[24:20], votes_trim[29:25], votes_trim[34:30], votes_trim[39:35]);
        for (int column = 0; column < 8; column++) begin
            int unsigned expected;
            logic [4:0] got;
            expected = search_code(offsets[column], step_mv);
            got = trim[5 * column +: 5];
            checks++;
            if (got !== expected[4:0]) begin
                failures++;
                $display("FAIL %s column %0d code at %.2f mV offset and %.2f mV step: expected %0d, got %0d",
                         what, column, offsets[column], step_mv, expected, got);
            end
        end
        for (int column = 0; column < 8; column++) begin
            logic [4:0] got;
            got = votes_trim[5 * column +: 5];
            checks++;
            if (got !== votes_expected(column)) begin
                failures++;
                $display("FAIL %s split votes column %0d, %0d of 5 for bl at code %0d: expected %0d, got %0d",
                         what, column, band_votes[column], band_code[column], votes_expected(column), got);
            end
        end
    endtask

    task automatic load_offsets();
        for (int column = 0; column < 8; column++) model.untrimmed_mv[column] = offsets[column];
        model.step_mv = step_mv;
    endtask

    // Stimulus
    // Inputs change on the falling edge, half a cycle ahead of the edge that samples them.
    task automatic drive(input logic enable, input logic write, input logic [3:0] word, input logic [7:0] data);
        ce = enable;
        we = write;
        addr = word;
        din = data;
    endtask

    task automatic hold_reset(input int cycles);
        @(negedge clk);
        rst_n = 1'b0;
        drive(1'b0, 1'b0, 4'd0, 8'd0);
        repeat (cycles) @(negedge clk);
    endtask

    // Releases reset and requests a write of early_data on every edge until ready is seen, the
    // edge that raises ready included.
    task automatic calibrate(input string what, input logic [7:0] early_data);
        int edges;
        bit early_on_ready_edge;
        edges = 0;
        early_on_ready_edge = 1'b0;
        rst_n = 1'b1;
        forever begin
            drive(1'b1, 1'b1, EARLY_WORD, early_data);
            @(posedge clk);
            edges++;
            #1;
            if (ready === 1'b1) begin
                early_on_ready_edge = ce && we;
                break;
            end
            if (edges >= CALIBRATION_LIMIT) break;
            @(negedge clk);
        end
        @(negedge clk);
        drive(1'b0, 1'b0, 4'd0, 8'd0);
        check_count({what, " edges from release to ready"}, EDGES_TO_READY, edges);
        check_count({what, " writes requested on the edge that raised ready"}, 1, early_on_ready_edge);
        check_value({what, " cal after the search"}, 1'b0, cal);
    endtask

    task automatic write_word(input logic [3:0] word, input logic [7:0] data);
        drive(1'b1, 1'b1, word, data);
        @(negedge clk);
        drive(1'b0, 1'b0, 4'd0, 8'd0);
    endtask

    // dout is judged at the falling edge after the read
    task automatic read_word(input string what, input logic [3:0] word, input logic [7:0] expected);
        drive(1'b1, 1'b0, word, 8'd0);
        @(negedge clk);
        drive(1'b0, 1'b0, 4'd0, 8'd0);
        check_value($sformatf("%s word %0d", what, word), expected, dout);
    endtask

    function automatic logic [7:0] checkerboard(input int word);
        return word[0] ? 8'h55 : 8'haa;
    endfunction

    real wide_step [0:7] = '{-27.0, 27.5, 3.9, -4.2, 0.6, -1.0, -28.3, 12.7};
    real largest_step [0:7] = '{50.0, -50.0, 44.0, -44.5, 0.1, -1.6, 8.8, -19.9};

    initial begin
        logic [7:0] before_ready;
        #1;

        // Calibration, writes before ready into an unwritten word
        hold_reset(3);
        for (int column = 0; column < 8; column++) offsets[column] = wide_step[column];
        step_mv = 1.8;
        load_offsets();
        calibrate("first calibration", 8'hc3);
        check_codes("first calibration");
        drive(1'b1, 1'b0, EARLY_WORD, 8'd0);
        @(negedge clk);
        drive(1'b0, 1'b0, 4'd0, 8'd0);
        checks++;
        if (dout === 8'hc3) begin
            failures++;
            $display("FAIL word %0d written before ready: expected its unwritten content, got 'h%0h", EARLY_WORD, dout);
        end

        // Reset in the middle of the search, offsets changed while it is held
        hold_reset(2);
        load_offsets();
        rst_n = 1'b1;
        repeat (14) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_value("cal during the second reset", 1, cal);
        check_value("ready during the second reset", 0, ready);
        check_value("trim during the second reset", {8{5'b10000}}, trim);
        for (int column = 0; column < 8; column++) offsets[column] = wide_step[7 - column];
        load_offsets();
        repeat (2) @(negedge clk);
        calibrate("restarted calibration", 8'hc3);
        check_codes("restarted calibration");

        // Checkerboard and its inverse on all 16 words
        for (int word = 0; word < 16; word++) write_word(word, checkerboard(word));
        for (int word = 0; word < 16; word++) read_word("checkerboard", word, checkerboard(word));
        for (int word = 0; word < 16; word++) write_word(word, ~checkerboard(word));
        for (int word = 0; word < 16; word++) read_word("inverse checkerboard", word, ~checkerboard(word));

        // Read right after a write of the same word
        for (int word = 0; word < 16; word++) begin
            write_word(word, {word[3:0], ~word[3:0]});
            read_word("read after write", word, {word[3:0], ~word[3:0]});
        end

        // A word with known content keeps it through writes before ready and on the ready edge
        before_ready = 8'h3c;
        write_word(EARLY_WORD, before_ready);
        read_word("word before recalibration", EARLY_WORD, before_ready);
        hold_reset(3);
        for (int column = 0; column < 8; column++) offsets[column] = largest_step[column];
        step_mv = 2.9;
        load_offsets();
        calibrate("recalibration", ~before_ready);
        check_codes("recalibration");
        read_word("word written before ready and on the ready edge", EARLY_WORD, before_ready);
        read_word("word next to it", EARLY_WORD + 4'd1, {EARLY_WORD + 4'd1, ~(EARLY_WORD + 4'd1)});

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
