// ngspice d_cosim shell of the macro bench: the calibration controller and the bench stimulus.
// Outputs are split into ports of at most 32 bits because ngspice's Icarus bridge stalls on a
// wider output port that changes.
`timescale 1ps/1ps

module macro_cosim (
    input  logic [8:0]  d_in,     // clk, sa_out[7:0]
    output logic [27:0] d_high,   // cal, ready, trim[39:14]
    output logic [28:0] d_low     // trim[13:0], rst_n, ce, we, addr[3:0], din[7:0]
);

    logic        rst_n, ce, we, cal, ready;
    logic [3:0]  addr;
    logic [7:0]  din;
    logic [39:0] trim;

    logic        clk;

    assign {d_high, d_low} = {cal, ready, trim, rst_n, ce, we, addr, din};

    cosim_clock clock (.clk_in(d_in[8]), .clk(clk));

    macro_sequence stimulus (
        .clk  (clk),
        .ready(ready),
        .rst_n(rst_n),
        .ce   (ce),
        .we   (we),
        .addr (addr),
        .din  (din)
    );

    meisa_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .sa_out(d_in[7:0]),
        .cal   (cal),
        .ready (ready),
        .trim  (trim)
    );

endmodule
