// zc_align: digital alignment and redundancy correction of singlerampadc.
//
// Each stage's comparators hold their thermometer code for one clock period after deciding; the stages decide
// half a period apart (stage 1 and stage 3 sample on the falling edge of clk, stage 2 and the flash on the rising
// edge). So each code is registered in the middle of its own valid window, on its own edge:
//   sample n taken at falling edge N0 (time T0)
//   t1(n) valid T0+0.7 ns .. T0+T+0.7 ns      -> registered at rising edge  T0 + T/2
//   t2(n) valid from T0+T/2 ..                -> registered at falling edge T0 + T
//   t3(n) valid from T0+T ..                  -> registered at rising edge  T0 + 3T/2
//   f(n)  valid from T0+3T/2 ..               -> registered at falling edge T0 + 2T
// then delayed to one sample (aligned at T0 + 2T) and added with the redundancy weights of the architecture,
// registered at T0 + 3T: a latency of three clock cycles.
//
// Output code = clamp(128 + 32*D1 + 8*D2 + 2*D3 + F - 2, 0, 255), Dk = (bits of tk set) - 3 in -3..3,
// F = (bits of f set) in 0..3. The bits are counted, not decoded as a thermometer, so a bubble costs one step
// of its own stage and nothing more.
`timescale 1ns / 1ps

module zc_align (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous, active low: clears every register, so dout reads 0
    input  logic [5:0] t1,     // stage 1 comparators, thermometer from the lowest threshold
    input  logic [5:0] t2,
    input  logic [5:0] t3,
    input  logic [2:0] f,      // flash comparators
    output logic [7:0] dout
);
    // registers of the rising-edge domain
    logic [5:0] r1, r1d, r3;
    // registers of the falling-edge domain
    logic [5:0] r2, a1, a2, a3;
    logic [2:0] af;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r1  <= '0;
            r1d <= '0;
            r3  <= '0;
        end else begin
            r1  <= t1;   // t1(n) at T0 + T/2
            r1d <= r1;   // t1(n) held from T0 + 3T/2
            r3  <= t3;   // t3(n) at T0 + 3T/2
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r2 <= '0;
            a1 <= '0;
            a2 <= '0;
            a3 <= '0;
            af <= '0;
        end else begin
            r2 <= t2;    // t2(n) at T0 + T
            a1 <= r1d;   // all four of sample n at T0 + 2T
            a2 <= r2;
            a3 <= r3;
            af <= f;
        end
    end

    function automatic logic [2:0] ones6(input logic [5:0] v);
        ones6 = 3'(v[0]) + 3'(v[1]) + 3'(v[2]) + 3'(v[3]) + 3'(v[4]) + 3'(v[5]);
    endfunction

    function automatic logic [1:0] ones3(input logic [2:0] v);
        ones3 = 2'(v[0]) + 2'(v[1]) + 2'(v[2]);
    endfunction

    // 128 + 32*(n1-3) + 8*(n2-3) + 2*(n3-3) + nf - 2 = 32*n1 + 8*n2 + 2*n3 + nf, which spans 0..255 exactly; the sum
    // is still formed signed and clamped as the architecture writes it, so a change of weights cannot wrap.
    logic signed [10:0] sum;
    assign sum = 11'sd128 + 11'sd32 * (11'(ones6(a1)) - 11'sd3) + 11'sd8 * (11'(ones6(a2)) - 11'sd3)
               + 11'sd2 * (11'(ones6(a3)) - 11'sd3) + 11'(ones3(af)) - 11'sd2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else if (sum < 0) dout <= 8'd0;
        else if (sum > 11'sd255) dout <= 8'd255;
        else dout <= sum[7:0];
    end
endmodule
