// Top-plate sampling of a stage input, with the array's kT/C
`timescale 1ns / 1ps

module sampler #(
    parameter int STAGE = 1
) (
    input  logic track,    // samples on the falling edge
    input  real  vin,      // differential input, V
    output real  held
);
    import model_params::*;

    localparam real BOLTZMANN = 1.380649e-23;

    real sigma;
    integer seed;
    integer noise;

    // kT/C of the two sides in series: sqrt(2 kT / C) with C the capacitance sampled on one side
    initial begin
        real sampled;
        sampled = 0.0;
        for (int side = 0; side < 2; side++) begin
            string s;
            s = side == 0 ? "p" : "n";
            for (int unit = 1; unit <= 6; unit++)
                sampled += 0.5 * param($sformatf("c%0d%s_h%0d", STAGE, s, unit));
            sampled += 0.5 * param($sformatf("c%0d%s_f", STAGE, s));
        end
        sigma = $sqrt(2.0 * BOLTZMANN * (param("temp") + 273.15) / sampled);
        seed = $rtoi(param("seed")) * 7 + STAGE;
        if (!$value$plusargs("noise=%d", noise)) noise = 1;
    end

    always @(negedge track)
        held <= vin + (noise ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
endmodule
