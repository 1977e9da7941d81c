// Jured coarse and fine trim stages, behavioural
`include "disciplines.vams"

module jured_trim_model(c6, c5, c4, c3, c2, c1, c0, t5, t4, t3, t2, t1, t0, h, trim);
    inout c6, c5, c4, c3, c2, c1, c0, t5, t4, t3, t2, t1, t0, h, trim;
    electrical c6, c5, c4, c3, c2, c1, c0, t5, t4, t3, t2, t1, t0, h, trim;
    electrical coarse, fine;

    parameter real base = 0.0;
    parameter real cw0 = 0.0;
    parameter real cw1 = 0.0;
    parameter real cw2 = 0.0;
    parameter real cw3 = 0.0;
    parameter real cw4 = 0.0;
    parameter real cw5 = 0.0;
    parameter real cw6 = 0.0;
    parameter real fw0 = 0.0;
    parameter real fw1 = 0.0;
    parameter real fw2 = 0.0;
    parameter real fw3 = 0.0;
    parameter real fw4 = 0.0;
    parameter real fw5 = 0.0;
    parameter real hw = 0.0;
    // The coarse stage shifts the copy loads' gates, whose current bends with the square law:
    // the coarse output is the linear sum less bend times its square (bend in 1/V).
    parameter real bend = 0.0;
    parameter real vth = 0.9;
    parameter real sw_width = 0.02 from (0:inf);
    parameter real tau_coarse = 135e-9 from (0:inf);
    parameter real tau_fine = 2e-9 from (0:inf);

    real coarse_linear, coarse_sum, fine_sum;

    analog function real bit_level;
        input v, vth, sw_width;
        real v, vth, sw_width;
        bit_level = 0.5 * (1 + tanh((v - vth) / sw_width));
    endfunction

    analog begin
        coarse_linear = cw6 * bit_level(V(c6), vth, sw_width) + cw5 * bit_level(V(c5), vth, sw_width)
                   + cw4 * bit_level(V(c4), vth, sw_width) + cw3 * bit_level(V(c3), vth, sw_width)
                   + cw2 * bit_level(V(c2), vth, sw_width) + cw1 * bit_level(V(c1), vth, sw_width)
                   + cw0 * bit_level(V(c0), vth, sw_width);
        coarse_sum = coarse_linear - bend * coarse_linear * coarse_linear;
        fine_sum = fw5 * bit_level(V(t5), vth, sw_width) + fw4 * bit_level(V(t4), vth, sw_width)
                 + fw3 * bit_level(V(t3), vth, sw_width) + fw2 * bit_level(V(t2), vth, sw_width)
                 + fw1 * bit_level(V(t1), vth, sw_width) + fw0 * bit_level(V(t0), vth, sw_width)
                 + hw * bit_level(V(h), vth, sw_width);

        // settling of each stage
        I(coarse) <+ V(coarse) - coarse_sum;
        I(coarse) <+ ddt(tau_coarse * V(coarse));
        I(fine) <+ V(fine) - fine_sum;
        I(fine) <+ ddt(tau_fine * V(fine));

        V(trim) <+ base + V(coarse) + V(fine);
    end
endmodule
