// Jured comparator, behavioural
`include "disciplines.vams"

module jured_cmp_model(o_p, o_n, thr_p, thr_n, cal, clk, noise, q);
    inout o_p, o_n, thr_p, thr_n, cal, clk, noise, q;
    electrical o_p, o_n, thr_p, thr_n, cal, clk, noise, q;
    electrical level;

    parameter real vdd = 1.8 from (0:inf);
    parameter real vth = 0.9;
    parameter real sw_width = 0.02 from (0:inf);
    parameter real offset = 0.0;
    parameter real width = 1e-4 from (0:inf);
    parameter real tau_track = 0.1e-9 from (0:inf);
    // A slow droop towards the decision keeps the held level defined at the operating point.
    parameter real tau_hold = 1.0 from (0:inf);

    real in_cal, strobed, threshold, decision;

    analog begin
        in_cal = 0.5 * (1 + tanh((V(cal) - vth) / sw_width));
        strobed = 0.5 * (1 + tanh((V(clk) - vth) / sw_width));

        // decision, threshold zero in cal
        threshold = (1 - in_cal) * V(thr_p, thr_n);
        decision = V(o_p, o_n) + V(noise) - threshold - offset;

        // track while strobed, hold otherwise
        // The decision enters the tracking equation directly. On a node of its own it would flip
        // within picoseconds whenever the input crosses the threshold, strobed or not, and cut
        // the time step each time.
        I(level) <+ ddt(tau_track * V(level));
        I(level) <+ (strobed + tau_track / tau_hold) * (V(level) - vdd * 0.5 * (1 + tanh(decision / width)));

        V(q) <+ V(level);
    end
endmodule
