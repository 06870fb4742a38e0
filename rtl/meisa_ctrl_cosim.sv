// ngspice d_cosim shell of the controller. Outputs are split into ports of at most 32 bits
// because ngspice's Icarus bridge stalls on a wider output port that changes.
`timescale 1ps/1ps

module meisa_ctrl_cosim (
    input  logic [9:0]  d_in,     // clk, rst_n, sa_out[7:0]
    output logic [20:0] d_high,   // cal, ready, trim[39:21]
    output logic [20:0] d_low     // trim[20:0]
);

    logic        cal, ready;
    logic [39:0] trim;

    logic        clk;

    assign {d_high, d_low} = {cal, ready, trim};

    // the bridge can repeat a rising edge (benches/cosim/cosim_clock.sv)
    cosim_clock clock (.clk_in(d_in[9]), .clk(clk));

    meisa_ctrl controller (
        .clk   (clk),
        .rst_n (d_in[8]),
        .sa_out(d_in[7:0]),
        .cal   (cal),
        .ready (ready),
        .trim  (trim)
    );

endmodule
