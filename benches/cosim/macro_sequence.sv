// Macro bench stimulus: checkerboard and inverse on all 16 words, with a write requested on every
// edge before ready. Inputs change on the falling clock edge, half a cycle ahead of the edge that
// samples them.
`timescale 1ps/1ps

module macro_sequence #(
    parameter int RESET_CYCLES = 3,
    parameter int FIRST_ACCESS = 36,
    parameter logic [3:0] EARLY_WORD = 4'd3
) (
    input  logic       clk,
    input  logic       ready,
    output logic       rst_n,
    output logic       ce,
    output logic       we,
    output logic [3:0] addr,
    output logic [7:0] din
);

    int edges;
    int access;
    int step;
    int final_word;

    assign access = edges - FIRST_ACCESS;
    assign step = access - 17;
    assign final_word = (access - 49) ^ 1;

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

        // A master that does not wait for ready: the macro must ignore these, the edge that
        // raises ready included, so they stop only once ready is seen.
        if (edges >= RESET_CYCLES && access < 0 && !ready) begin
            ce <= 1'b1; we <= 1'b1; addr <= EARLY_WORD; din <= 8'h00;
        end

        // checkerboard
        if (access >= 0 && access < 16) begin
            ce <= 1'b1; we <= 1'b1; addr <= access[3:0]; din <= checkerboard(access[0]);
        end

        // Word 1 is read once so that the next read, of word 0, changes dout
        if (access == 16) begin
            ce <= 1'b1; addr <= 4'd1;
        end

        // read word k, then write its inverse
        if (access >= 17 && access < 49) begin
            ce <= 1'b1; we <= step[0]; addr <= step[4:1]; din <= ~checkerboard(step[1]);
        end

        // inverse read in the order 1 0 3 2 ... 15 14, so that every read changes dout
        if (access >= 49 && access < 65) begin
            ce <= 1'b1; addr <= final_word[3:0];
        end
    end

endmodule
