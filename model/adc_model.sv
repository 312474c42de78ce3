// The converter: three stages on alternate clock phases, the flash, and the alignment logic itself
`timescale 1ns / 1ps

module adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,          // differential input, V
    input  real        half_period,  // ns
    output logic [7:0] dout,
    output real        margin        // least of the three stages' last margins, ns
);
    import model_params::*;

    logic [5:0] t1, t2, t3;
    logic [2:0] f;
    real r1, r2, r3, m1, m2, m3;
    real vcm, mid;

    // stage 1's input sits at the bench's common mode, the later ones at a stage output's vdd/2
    initial begin
        vcm = param("vcm");
        mid = param("vdd") / 2;
    end

    stage #(.STAGE(1)) s1 (.ck(clk),  .half_period(half_period), .vin(vin), .vcm(vcm), .t(t1), .residue(r1), .margin(m1));
    stage #(.STAGE(2)) s2 (.ck(!clk), .half_period(half_period), .vin(r1),  .vcm(mid), .t(t2), .residue(r2), .margin(m2));
    stage #(.STAGE(3)) s3 (.ck(clk),  .half_period(half_period), .vin(r2),  .vcm(mid), .t(t3), .residue(r3), .margin(m3));
    flash back (.ck(!clk), .vin(r3), .f(f));

    zc_align align (.clk(clk), .rst_n(rst_n), .t1(t1), .t2(t2), .t3(t3), .f(f), .dout(dout));

    always @* begin
        margin = m1 < m2 ? m1 : m2;
        if (m3 < margin) margin = m3;
    end
endmodule
