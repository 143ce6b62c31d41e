`include "constants.vams"
`include "disciplines.vams"

module oscillator(vctrl, fb, vdd, vss);
    inout vctrl, fb, vdd, vss;
    electrical vctrl, fb, vdd, vss;
    electrical phase;

    // tuning polynomial in (vctrl - vcenter), Hz
    parameter real f0 = 5.0e9 from (0:inf);
    parameter real f1 = 1.0e10;
    parameter real f2 = 0.0;
    parameter real f3 = 0.0;
    parameter real f4 = 0.0;
    parameter real vcenter = 0.35;
    parameter real vlow = 0.18;
    parameter real vhigh = 0.51 from (vlow:inf);
    parameter real fmin = 1.0e8 from (0:inf);

    // divider and output; ratio = 1 gives the ring itself, for a divider outside
    parameter integer ratio = 20 from [1:inf);
    parameter real delay = 0.0 from [0:inf);
    parameter real phase0 = 0.0;
    parameter real rise = 30e-12 from (0:inf);
    parameter real rout = 500.0 from (0:inf);
    // the phase stands still at phase0 until start, as a ring that is enabled then
    parameter real start = 0.0 from [0:inf);

    // the phase node stores fb cycles as volts; scale sets its current to a few hundred uA
    parameter real scale = 1e-12 from (0:inf);
    parameter real leak = 1e-9 from (0:inf);

    // a step that reaches the output's next edge ends land after it, so that a bridge or a measure reads the edge
    // to within land without fine steps around it
    parameter real land = 0.5e-12 from (0:inf);

    // steps no longer than fine from before each fb and ref edge until after it, because a longer step across an
    // edge or the pfd reset leaves the kit flops unable to converge. With a divider outside (divider = its ratio),
    // fb rises at the output's first rising edge and at every divider-th after it, and falls half-way
    parameter integer divider = 0 from [0:inf);
    parameter real fine = 2.5e-12 from (0:inf);
    parameter real before = 20e-12 from [0:inf);
    parameter real after_rise = 300e-12 from [0:inf);
    parameter real after_fall = 60e-12 from [0:inf);
    parameter real ref_period = 0.0 from [0:inf);
    parameter real ref_start = 0.0;

    real v, x, slope, freq, active, theta, steep, level, cycle, gap, since, spacing, after, bound;

    analog begin
        v = V(vctrl, vss);
        x = min(max(v, vlow), vhigh) - vcenter;
        slope = f1 + x * (2.0 * f2 + x * (3.0 * f3 + x * 4.0 * f4));
        freq = f0 + x * (f1 + x * (f2 + x * (f3 + x * f4)));

        // straight lines beyond the fitted range, so no polynomial tail turns back
        freq = freq + slope * (v - vcenter - x);
        freq = max(freq, fmin);

        // the phase holds still through the operating point and until start, then integrates
        active = ($abstime > start) ? 1.0 : 0.0;
        I(phase) <+ scale * ddt(V(phase));
        I(phase) <+ scale * (leak * V(phase) - active * freq / ratio);

        theta = V(phase) + phase0 - delay * freq / ratio;
        // 2 atanh(0.8) makes rise the 10 to 90 % time
        steep = 2.1972245773 * ratio / (`M_TWO_PI * freq * rise);
        level = 0.5 * V(vdd, vss) * (1.0 + tanh(steep * sin(`M_TWO_PI * theta)));
        I(fb, vss) <+ (V(fb, vss) - level) / rout;

        // edges come every half cycle, rising ones at whole cycles; before start the phase waits, so the first
        // edge is at least the time from phase0 to it after start
        cycle = 2.0 * theta;
        spacing = 0.5 * ratio / freq;
        since = (cycle - floor(cycle)) * spacing;
        gap = spacing - since + max(start - $abstime, 0.0);
        bound = gap + land;

        if (divider > 0) begin
            cycle = 2.0 * (theta - 1.0) / divider;
            spacing = 0.5 * divider * ratio / freq;
            since = (cycle - floor(cycle)) * spacing;
            gap = spacing - since + max(start - $abstime, 0.0);
            after = (floor(cycle) - 2.0 * floor(0.5 * cycle) < 0.5) ? after_rise : after_fall;
            bound = min(bound, (since < after) ? fine : max(gap - before, fine));
        end

        if (ref_period > 0.0) begin
            cycle = 2.0 * ($abstime - ref_start) / ref_period;
            spacing = 0.5 * ref_period;
            since = (cycle - floor(cycle)) * spacing;
            gap = spacing - since;
            after = (floor(cycle) - 2.0 * floor(0.5 * cycle) < 0.5) ? after_rise : after_fall;
            bound = min(bound, (since < after) ? fine : max(gap - before, fine));
        end
        $bound_step(bound);
    end
endmodule
