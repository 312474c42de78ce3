// Flip-around MDAC: where the summing nodes cross, from charge conservation on each side's top plate
`timescale 1ns / 1ps

module mdac #(
    parameter int STAGE = 1
) (
    input  logic       amplify,   // phase 2 starts on the rising edge
    input  real        vin,       // held differential input, V
    input  real        vcm,       // input common mode, V
    input  logic [5:0] t,         // comparator decisions, t[0] lowest threshold
    output real        crossing   // differential output at which the summing nodes cross, V
);
    import model_params::*;

    real unit_p [1:6], unit_n [1:6];
    real cf_p, cf_n, off_p, off_n;
    real vrefp, vrefn;

    initial begin
        for (int j = 1; j <= 6; j++) begin
            unit_p[j] = param($sformatf("c%0dp_h%0d", STAGE, j));
            unit_n[j] = param($sformatf("c%0dn_h%0d", STAGE, j));
        end
        cf_p = param($sformatf("c%0dp_f", STAGE));
        cf_n = param($sformatf("c%0dn_f", STAGE));
        off_p = param($sformatf("c%0dp_off", STAGE));
        off_n = param($sformatf("c%0dn_off", STAGE));
        vrefp = param("vrefp");
        vrefn = param("vrefn");
    end

    // Each side: the top plate sits at vrefn while every plate but the offset unit's tracks the input. In phase 2
    // half-unit j goes to vrefp or vrefn by its decision, the offset unit flips, and Cf's bottom plate becomes
    // the output, which must hold the sampled charge once the summing node is back at vrefn. The summing nodes'
    // common-mode move at the crossing cancels between the sides.
    always @(posedge amplify) begin
        real vinp, vinn, sampled_p, sampled_n, held_p, held_n, plate_p, plate_n;
        vinp = vcm + vin / 2;
        vinn = vcm - vin / 2;
        sampled_p = cf_p * (vrefn - vinp);
        sampled_n = cf_n * (vrefn - vinn) + off_n * (vrefn - vrefp);
        held_p = off_p * (vrefn - vrefp);
        held_n = 0.0;
        for (int j = 1; j <= 6; j++) begin
            plate_p = t[j-1] ? vrefp : vrefn;
            plate_n = t[j-1] ? vrefn : vrefp;
            sampled_p += unit_p[j] * (vrefn - vinp);
            sampled_n += unit_n[j] * (vrefn - vinn);
            held_p += unit_p[j] * (vrefn - plate_p);
            held_n += unit_n[j] * (vrefn - plate_n);
        end
        crossing <= (vrefn - (sampled_p - held_p) / cf_p) - (vrefn - (sampled_n - held_n) / cf_n);
    end
endmodule
