// One 2.5-bit stage: sampling, six comparators, the MDAC's charge equation and the ramp
`timescale 1ns / 1ps

module stage #(
    parameter int STAGE = 1
) (
    input  logic       ck,          // tracks while high, samples on the falling edge, amplifies while low
    input  real        half_period, // ns
    input  real        vin,         // differential input, V
    input  real        vcm,         // input common mode, V
    output logic [5:0] t,           // decisions, held for one clock period
    output real        residue,     // V
    output real        margin       // ns
);
    real held, crossing;
    logic strobe, amplify, ramp_start;

    // decision after sampling, then the DAC settles and the ramp starts; only the order matters here
    assign #0.1 strobe = !ck;
    assign #0.2 amplify = !ck;
    assign #0.3 ramp_start = !ck;

    sampler #(.STAGE(STAGE)) sample (.track(ck), .vin(vin), .held(held));

    for (genvar j = 0; j < 6; j++) begin : bits
        comparator #(.STAGE(STAGE), .INDEX(j + 1)) decide (
            .strobe(strobe), .vin(held), .t(t[j]));
    end

    mdac #(.STAGE(STAGE)) dac (.amplify(amplify), .vin(held), .vcm(vcm), .t(t), .crossing(crossing));

    ramp #(.STAGE(STAGE)) amplifier (.amplify(ramp_start), .half_period(half_period), .crossing(crossing),
                                     .residue(residue), .margin(margin));
endmodule
