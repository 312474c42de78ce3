// Ramp and zero-crossing detector: the output climbs at its measured rate against level and runs on for the
// detector's delay after the summing nodes cross, or stops where it stands when phase 2 ends
`timescale 1ns / 1ps

module ramp #(
    parameter int STAGE = 1
) (
    input  logic amplify,     // phase 2 starts on the rising edge
    input  real  half_period, // ns
    input  real  crossing,    // differential output at which the summing nodes cross, V
    output real  residue,     // differential output held for the next stage, V
    output real  margin       // ns from the ramp's stop to the end of phase 2
);
    import model_params::*;

    localparam int MAX_POINTS = 32;

    real level [0:MAX_POINTS-1], rate [0:MAX_POINTS-1], elapsed [0:MAX_POINTS-1];
    real slope [0:MAX_POINTS-1], delay [0:MAX_POINTS-1];
    int  levels, crossings;
    real vdd, start, phase_end, feedback;

    // rate table in V/ns against the differential output; elapsed[k] is the time from level[0] to level[k]
    initial begin
        vdd = param("vdd");
        start = param("t0");
        phase_end = param("t_end");
        levels = $rtoi(param("rate_points"));
        crossings = $rtoi(param("cross_points"));
        if (levels < 2 || levels > MAX_POINTS || crossings < 1 || crossings > MAX_POINTS)
            $fatal(1, "rate table of %0d points, crossing table of %0d", levels, crossings);
        for (int k = 0; k < levels; k++) begin
            level[k] = param($sformatf("level_%0d", k + 1));
            rate[k] = param($sformatf("rate_%0d", k + 1));
            if (rate[k] <= 0.0 || (k > 0 && level[k] <= level[k-1]))
                $fatal(1, "rate table not rising in level or not positive at point %0d", k + 1);
        end
        elapsed[0] = 0.0;
        for (int k = 1; k < levels; k++)
            elapsed[k] = elapsed[k-1] + span(k - 1, level[k]);

        // the detector's delay against the summing node's slope, sorted by slope
        feedback = 0.0;
        for (int m = 0; m < crossings; m++) begin
            slope[m] = param($sformatf("slope_%0d", m + 1));
            delay[m] = param($sformatf("delay_%0d", m + 1));
            feedback += slope[m] / rate_at(param($sformatf("cross_%0d", m + 1))) / crossings;
        end
        for (int m = 0; m < crossings; m++)
            for (int n = 0; n + 1 < crossings - m; n++)
                if (slope[n] > slope[n+1]) begin
                    real swap;
                    swap = slope[n]; slope[n] = slope[n+1]; slope[n+1] = swap;
                    swap = delay[n]; delay[n] = delay[n+1]; delay[n+1] = swap;
                end
    end

    // rate, linear in level between points and held beyond the table
    function automatic real rate_at(input real v);
        if (v <= level[0]) return rate[0];
        for (int k = 1; k < levels; k++)
            if (v <= level[k])
                return rate[k-1] + (rate[k] - rate[k-1]) * (v - level[k-1]) / (level[k] - level[k-1]);
        return rate[levels-1];
    endfunction

    // time from level[k] to v within segment k: the integral of dv / rate
    function automatic real span(input int k, input real v);
        real r0, r1;
        r0 = rate[k];
        r1 = rate_at(v);
        if ($abs(r1 - r0) < 1e-9 * r0) return (v - level[k]) / r0;
        return (v - level[k]) / (r1 - r0) * $ln(r1 / r0);
    endfunction

    // time from level[0] to v
    function automatic real time_to(input real v);
        if (v <= level[0]) return (v - level[0]) / rate[0];
        for (int k = 1; k < levels; k++)
            if (v <= level[k]) return elapsed[k-1] + span(k - 1, v);
        return elapsed[levels-1] + (v - level[levels-1]) / rate[levels-1];
    endfunction

    // level reached a time tau after level[0], the inverse of time_to
    function automatic real level_after(input real tau);
        int k;
        real r0, r1, growth;
        if (tau <= 0.0) return level[0] + tau * rate[0];
        if (tau >= elapsed[levels-1]) return level[levels-1] + (tau - elapsed[levels-1]) * rate[levels-1];
        k = 0;
        while (tau > elapsed[k+1]) k++;
        r0 = rate[k];
        r1 = rate[k+1];
        growth = (r1 - r0) / (level[k+1] - level[k]);
        if ($abs(growth) < 1e-12) return level[k] + (tau - elapsed[k]) * r0;
        return level[k] + r0 * ($exp(growth * (tau - elapsed[k])) - 1.0) / growth;
    endfunction

    function automatic real delay_at(input real s);
        if (s <= slope[0]) return delay[0];
        for (int m = 1; m < crossings; m++)
            if (s <= slope[m])
                return delay[m-1] + (delay[m] - delay[m-1]) * (s - slope[m-1]) / (slope[m] - slope[m-1]);
        return delay[crossings-1];
    endfunction

    // Times count from the clock edge that starts phase 2: the output passes level[0] at start, leaves its
    // preset at -vdd earlier, and phase 2 ends phase_end after the next edge. A stage whose detector reads
    // crossed before the ramp starts keeps its preset.
    always @(posedge amplify) begin
        real stop, cross_time, end_time;
        end_time = half_period + phase_end;
        if (crossing <= -vdd) begin
            residue <= -vdd;
            margin <= end_time - (start + time_to(-vdd));
        end else begin
            cross_time = start + time_to(crossing);
            stop = cross_time + delay_at(feedback * rate_at(crossing));
            if (stop > end_time) stop = end_time;
            residue <= level_after(stop - start) < vdd ? level_after(stop - start) : vdd;
            margin <= end_time - cross_time - delay_at(feedback * rate_at(crossing));
        end
    end
endmodule
