// Jured integrate-and-dump, behavioural
`include "disciplines.vams"

module jured_int_model(in_p, in_n, int, rst, o_p, o_n, vref);
    inout in_p, in_n, int, rst, o_p, o_n, vref;
    electrical in_p, in_n, int, rst, o_p, o_n, vref;
    electrical held;

    // gain is G*T/C: the end-of-window output per volt of static input over one window
    parameter real gain = 12.0;
    parameter real window = 32e-9 from (0:inf);
    parameter real tau_leak = 1.0 from (0:inf);
    // the output approaches +-v_lin: 1% low at 0.17*v_lin, 10% low at 0.58*v_lin
    parameter real v_lin = 1.0 from (0:inf);
    parameter real tau_rst = 0.5e-9 from (0:inf);
    parameter real vth = 0.9;
    parameter real sw_width = 0.02 from (0:inf);

    real integrating, resetting, out;

    analog begin
        integrating = 0.5 * (1 + tanh((V(int) - vth) / sw_width));
        resetting = 0.5 * (1 + tanh((V(rst) - vth) / sw_width));

        // held charge, as the linear output voltage
        // The node's equation is scaled by the window so that its currents are of the order of
        // its volts, as ngspice's tolerances expect.
        I(held) <+ ddt(window * V(held));
        I(held) <+ -gain * V(in_p, in_n) * integrating;
        I(held) <+ window * V(held) / tau_leak;
        I(held) <+ window * resetting * V(held) / tau_rst;

        // soft limit
        out = v_lin * tanh(V(held) / v_lin);
        V(o_p, vref) <+ out / 2;
        V(o_n, vref) <+ -out / 2;
    end
endmodule
