// Power-up calibration of the eight sense amplifiers' offset trim.
// After reset the controller holds cal high, so every cycle precharges, releases and fires the
// sense amplifiers on equal bitlines. For each trim bit from the MSB it applies the trial code,
// drops the first decision, takes five more and keeps the bit where most of them favour bl.
// Once bit 0 is settled it drops cal, raises ready and gates its own clock off.

`timescale 1ps/1ps

module meisa_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  sa_out,
    output logic        cal,
    output logic        ready,
    output logic [39:0] trim
);

    logic       gated_clk;
    logic       reset_meta, reset_sync;
    logic [2:0] bit_index;
    logic [2:0] phase;

    meisa_clock_gate gate (.clk(clk), .enable(!ready), .gated_clk(gated_clk));

    // reset release synchroniser
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // search sequence
    always_ff @(posedge gated_clk or negedge reset_sync) begin
        if (!reset_sync) begin
            cal       <= 1'b1;
            ready     <= 1'b0;
            bit_index <= 3'd4;
            phase     <= 3'd0;
        end else if (cal) begin
            if (phase != 3'd5) begin
                phase <= phase + 3'd1;
            end else begin
                phase <= 3'd0;
                if (bit_index == 3'd0) begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

    // one search a column
    meisa_column_search column0 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[0]), .code(trim[4:0]));
    meisa_column_search column1 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[1]), .code(trim[9:5]));
    meisa_column_search column2 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[2]), .code(trim[14:10]));
    meisa_column_search column3 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[3]), .code(trim[19:15]));
    meisa_column_search column4 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[4]), .code(trim[24:20]));
    meisa_column_search column5 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[5]), .code(trim[29:25]));
    meisa_column_search column6 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[6]), .code(trim[34:30]));
    meisa_column_search column7 (.clk(gated_clk), .reset_n(reset_sync), .cal(cal), .phase(phase), .bit_index(bit_index), .decision(sa_out[7]), .code(trim[39:35]));

endmodule
