`timescale 1ps/1ps

// Vote counter and code register of one column. A trial bit is kept when at least three of its
// five decisions favour bl, and the next lower bit is then tried.
module meisa_column_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       cal,
    input  logic [2:0] phase,
    input  logic [2:0] bit_index,
    input  logic       decision,
    output logic [4:0] code
);

    logic [2:0] votes;
    logic [2:0] total;
    logic [4:0] trial_next;

    // decision is gated by cal so that the adder stays still through the reads after calibration
    assign total = votes + {2'b00, decision & cal};
    assign trial_next = (bit_index == 3'd0) ? 5'b00000 : (5'b00001 << (bit_index - 3'd1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            votes <= 3'd0;
            code  <= 5'b10000;
        end else if (cal) begin
            if (phase == 3'd0) begin
                votes <= 3'd0;
            end else if (phase != 3'd5) begin
                votes <= total;
            end else begin
                votes <= 3'd0;
                code  <= (total >= 3'd3 ? code : code & ~(5'b00001 << bit_index)) | trial_next;
            end
        end
    end

endmodule
