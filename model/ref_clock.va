// Reference clock with tanh edges, for benches and the behavioural loop.
`include "constants.vams"
`include "disciplines.vams"

module ref_clock(out, vss);
    inout out, vss;
    electrical out, vss;

    parameter real period = 10e-9 from (0:inf);
    parameter real delay = 1e-9;
    // 10 to 90 percent
    parameter real rise = 50e-12 from (0:inf);
    parameter real high = 1.2;
    // low until start, best placed in a low half so the level stays continuous
    parameter real start = 0;

    // fine steps within window of each rising edge, so that the adc_bridge finds it
    parameter real step_edge = 0.2e-12 from (0:inf);
    parameter real step_far = 100e-12 from (0:inf);
    parameter real window = 30e-12 from (0:inf);

    real cycle, since, until, slope;

    analog begin
        cycle = ($abstime - delay) / period;
        since = period * (cycle - floor(cycle));
        until = period - since;

        // time from the nearest edge, positive while high: a triangle, so the level is continuous
        slope = 0.25 * period - abs(0.5 * period - (since + 0.25 * period - period * floor((since + 0.25 * period) / period)));
        if ($abstime < start)
            V(out, vss) <+ 0;
        else
            V(out, vss) <+ 0.5 * high * (1 + tanh(2.2 * slope / rise));

        if ($abstime < start)
            $bound_step(max(start - $abstime, step_edge));
        else if (since < window || until < window)
            $bound_step(step_edge);
        else
            $bound_step(min(step_far, 0.5 * (until - window) + step_edge));
    end
endmodule
