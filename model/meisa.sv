`timescale 1ns/1ps

// Real-number model of the MEISA core: input registers, array, timing and the eight sense
// amplifiers with their trim. Delays, the bitline split and the offsets come from a parameter
// file that the model bench extracts from the transistors. Offsets are in mV at the amplifier
// input and positive when bl must lie above blb to win, so a column favours bl on equal
// bitlines when its offset at the present code is negative.
module meisa_model (
    input  logic        clk, rst_n, ce, we,
    input  logic [3:0]  addr,
    input  logic [7:0]  din,
    input  logic        cal, ready,
    input  logic [39:0] trim,        // column c's code is trim[5c+4:5c]
    output logic [7:0]  sa_out,
    output logic [7:0]  dout
);

    real t_clk_wl;
    real t_wl_sae;
    real t_sae_out;
    real split_rate_mv_per_ns;
    real step_mv;
    real untrimmed_mv [0:7];

    logic [7:0] memory [0:15];

    initial begin
        sa_out = 'x;
        dout = 'x;
        for (int word = 0; word < 16; word++) memory[word] = 'x;
        read_parameters();
    end

    // parameter file
    task automatic read_parameters();
        string path, line, name, rest;
        int file, count, number;
        real value;
        bit [12:0] seen;
        string names [0:12] = '{"t_clk_wl", "t_wl_sae", "t_sae_out", "split_rate_mv_per_ns", "step_mv",
                                "untrimmed_mv_0", "untrimmed_mv_1", "untrimmed_mv_2", "untrimmed_mv_3",
                                "untrimmed_mv_4", "untrimmed_mv_5", "untrimmed_mv_6", "untrimmed_mv_7"};

        if (!$value$plusargs("meisa_params=%s", path)) $fatal(1, "meisa_model: no +meisa_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "meisa_model: cannot open parameter file %s", path);
        seen = '0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#" || line[i] == "\n") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            end
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 && name == "") continue;
            if (count != 2) $fatal(1, "meisa_model: %s line %0d is not 'name value': %s", path, number, line);
            if (value != value || value > 1e9 || value < -1e9)
                $fatal(1, "meisa_model: %s line %0d: %s is no finite number", path, number, name);
            begin
                int index;
                index = -1;
                for (int k = 0; k < 13; k++) if (names[k] == name) index = k;
                if (index < 0) $fatal(1, "meisa_model: %s line %0d: unknown parameter %s", path, number, name);
                if (seen[index]) $fatal(1, "meisa_model: %s line %0d: %s given twice", path, number, name);
                seen[index] = 1'b1;
                case (index)
                    0: t_clk_wl = value;
                    1: t_wl_sae = value;
                    2: t_sae_out = value;
                    3: split_rate_mv_per_ns = value;
                    4: step_mv = value;
                    default: untrimmed_mv[index - 5] = value;
                endcase
            end
        end
        $fclose(file);
        for (int k = 0; k < 13; k++) if (!seen[k]) $fatal(1, "meisa_model: %s lacks %s", path, names[k]);
        if (t_clk_wl <= 0.0 || t_wl_sae <= 0.0 || t_sae_out <= 0.0)
            $fatal(1, "meisa_model: %s: delays must be positive", path);
        if (split_rate_mv_per_ns <= 0.0 || step_mv <= 0.0)
            $fatal(1, "meisa_model: %s: split rate and step must be positive", path);
    endtask

    // offset of a column at its present code; a code that increases favours blb
    function automatic real offset_mv(int column);
        int code;
        code = trim[5 * column +: 5];
        return untrimmed_mv[column] + (real'(code) - 15.5) * step_mv;
    endfunction

    function automatic real split_mv();
        return split_rate_mv_per_ns * t_wl_sae;
    endfunction

    // one cycle's access
    // The input registers take ce & ready, so nothing is accessed before ready.
    // A write lands on the edge. The amplifiers fire at sae on the cal and
    // trims that stand there, and sa_out with its buffered dout changes
    // t_sae_out later.
    always @(posedge clk) begin
        if (rst_n) begin
            if (ce & ready & we) memory[addr] <= din;
            fork
                access(ce & ready, we, addr);
            join_none
        end
    end

    task automatic access(input logic enable, input logic write, input logic [3:0] word);
        logic [7:0] decision;
        logic [7:0] stored;
        bit fire;
        real threshold;

        #(t_clk_wl + t_wl_sae);
        fire = 1'b0;
        if (cal === 1'b1) begin
            fire = 1'b1;
            for (int column = 0; column < 8; column++) begin
                if ((^trim[5 * column +: 5]) === 1'bx) decision[column] = 1'bx;
                else decision[column] = offset_mv(column) < 0.0;
            end
        end else if (enable === 1'b1 && write === 1'b0) begin
            fire = 1'b1;
            stored = memory[word];
            for (int column = 0; column < 8; column++) begin
                // a stored 1 pulls blb down, a 0 pulls bl down
                if (stored[column] === 1'bx || (^trim[5 * column +: 5]) === 1'bx) begin
                    decision[column] = 1'bx;
                    continue;
                end
                threshold = stored[column] ? offset_mv(column) : -offset_mv(column);
                if (split_mv() > threshold) decision[column] = stored[column];
                else decision[column] = !stored[column];
            end
        end
        if (fire) begin
            #(t_sae_out);
            sa_out = decision;
            dout = decision;
        end
    endtask

endmodule
