// Macro bench stimulus: reset, then once calibration is over the checkerboard is written to all
// 16 words, each word is read back and overwritten with the inverse in alternating cycles, and the
// inverse is read back. Inputs change on the falling clock edge, half a cycle ahead of the edge
// that samples them.
`timescale 1ps/1ps

module macro_sequence #(
    parameter int RESET_CYCLES = 3,
    parameter int FIRST_ACCESS = 36
) (
    input  logic       clk,
    output logic       rst_n,
    output logic       ce,
    output logic       we,
    output logic [3:0] addr,
    output logic [7:0] din
);

    int edges;
    int access;
    int step;

    assign access = edges - FIRST_ACCESS;
    assign step = access - 16;

    function automatic logic [7:0] checkerboard(input logic odd);
        return odd ? 8'h55 : 8'haa;
    endfunction

    initial begin
        edges = 0;
        rst_n = 1'b0;
        ce    = 1'b0;
        we    = 1'b0;
        addr  = 4'd0;
        din   = 8'd0;
    end

    always @(posedge clk) edges <= edges + 1;

    // edges is the index of the rising edge that comes next
    always @(negedge clk) begin
        rst_n <= edges >= RESET_CYCLES;
        ce    <= 1'b0;
        we    <= 1'b0;
        if (access >= 0 && access < 16) begin
            ce <= 1'b1; we <= 1'b1; addr <= access[3:0]; din <= checkerboard(access[0]);
        end else if (access >= 16 && access < 48) begin
            // read word k, then write its inverse
            ce <= 1'b1; we <= step[0]; addr <= step[4:1]; din <= ~checkerboard(step[1]);
        end else if (access >= 48 && access < 64) begin
            ce <= 1'b1; addr <= access[3:0];
        end
    end

endmodule
