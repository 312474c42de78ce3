// zc_align_cosim: zc_align with one input vector and one output vector, for ngspice's d_cosim (Icarus).
// Bit order of din: {f[2:0], t3[5:0], t2[5:0], t1[5:0], rst_n, clk}, clk at bit 0.
`timescale 1ns / 1ps

module zc_align_cosim (
    input  logic [22:0] din,
    output logic [7:0]  dout
);
    zc_align u (
        .clk  (din[0]),
        .rst_n(din[1]),
        .t1   (din[7:2]),
        .t2   (din[13:8]),
        .t3   (din[19:14]),
        .f    (din[22:20]),
        .dout (dout)
    );
endmodule
