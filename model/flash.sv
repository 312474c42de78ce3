// 2-bit flash on stage 3's residue
`timescale 1ns / 1ps

module flash (
    input  logic       ck,    // samples on the falling edge
    input  real        vin,
    output logic [2:0] f
);
    logic strobe;
    assign #0.1 strobe = !ck;

    for (genvar j = 0; j < 3; j++) begin : bits
        comparator #(.STAGE(0), .INDEX(j + 1)) decide (.strobe(strobe), .vin(vin), .t(f[j]));
    end
endmodule
