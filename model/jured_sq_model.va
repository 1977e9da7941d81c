// Jured squarer, behavioural
`include "disciplines.vams"

module jured_sq_model(in_p, in_n, off, trim, out_p, out_n, vref);
    inout in_p, in_n, off, trim, out_p, out_n, vref;
    electrical in_p, in_n, off, trim, out_p, out_n, vref;
    electrical square, vod;

    // k is the tone conversion: a tone of peak A shifts the DC output by k*A^2
    parameter real k = 60.0;
    parameter real tau = 2e-9 from (0:inf);

    real vin;

    analog begin
        vin = V(in_p, in_n);

        // A*cos(wt) squares to A^2/2 on average, hence the factor 2 on the square law.
        // The square is solved on a node of its own so that ngspice's convergence test sees it.
        // Inside the pole's equation its linearisation error is filtered below the tolerance,
        // and a 4 GHz tone then reads 1.6% low at 5 ps steps.
        I(square) <+ V(square) - 2 * k * vin * vin;

        // output pole
        I(vod) <+ V(vod) - V(square) - V(off) - V(trim);
        I(vod) <+ ddt(tau * V(vod));

        V(out_p, vref) <+ V(vod) / 2;
        V(out_n, vref) <+ -V(vod) / 2;
    end
endmodule
