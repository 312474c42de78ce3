// Bit decision: the comparator's measured trip point on the ladder, its offset included
`timescale 1ns / 1ps

module comparator #(
    parameter int STAGE = 1,   // 0 for the flash
    parameter int INDEX = 1    // 1 at the lowest threshold
) (
    input  logic strobe,
    input  real  vin,      // differential input, V
    output logic t
);
    import model_params::*;

    real trip;
    initial trip = param(STAGE == 0 ? $sformatf("trip_f_%0d", INDEX) : $sformatf("trip_s%0d_%0d", STAGE, INDEX));

    always @(posedge strobe)
        t <= vin > trip;
endmodule
