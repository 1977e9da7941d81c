// Behavioural model of the squarer, trim DACs and comparator, in fine trim steps
`timescale 1ns / 1ps

module jured_analog_model #(
    parameter real LAG_FRAMES = 2.4,
    parameter real DECIDE_NS = 2.0,
    parameter real HOLD_NS = 1.0,
    parameter int FINE_PARK = 8
) (
    input  logic       strobe,
    input  logic       cal,
    input  logic [6:0] coarse,
    input  logic [5:0] trim,
    input  logic       half,
    output logic       q
);

    // set by the testbench
    real offset = 0.0;
    real ratio = 40.0;
    real half_step = 0.5;
    real flip_probability = 0.0;
    integer seed = 1;

    real coarse_level = 64.0;
    real lag_step;
    logic decision;
    int flips = 0;

    initial begin
        q = 1'bx;
        lag_step = (LAG_FRAMES > 0.0) ? 1.0 - $exp(-1.0 / LAG_FRAMES) : 1.0;
    end

    function automatic real vod();
        return offset + ratio * (coarse_level - 64.0) + ($itor(trim) - 31.0) + half_step * $itor(half);
    endfunction

    function automatic real settled_vod();
        return offset + ratio * ($itor(coarse) - 64.0) + ($itor(trim) - 31.0) + half_step * $itor(half);
    endfunction

    // the ideal search on the settled model, without lag or flips
    function automatic real at_codes(input int coarse_code, fine_code);
        return offset + ratio * (coarse_code - 64) + (fine_code - 31);
    endfunction

    task automatic reference(output int coarse_code, fine_code);
        coarse_code = 64;
        for (int b = 6; b >= 0; b--) begin
            if (at_codes(coarse_code, FINE_PARK) > 0.0) coarse_code -= 1 << b;
            if (b > 0) coarse_code += 1 << (b - 1);
        end
        fine_code = 32;
        for (int b = 5; b >= 0; b--) begin
            if (at_codes(coarse_code, fine_code) > 0.0) fine_code -= 1 << b;
            if (b > 0) fine_code += 1 << (b - 1);
        end
    endtask

    // The latch output is unknown outside the window in which the controller may sample it: from
    // the decision to just after the edge that ends the strobe cycle. Sampling anywhere else
    // brings an X into the search.
    always @(posedge strobe) begin
        #(DECIDE_NS);

        // The coarse gate networks settle to first order. The codes change only at frame ends,
        // so the lag is stepped by one frame at each decision.
        if (^coarse !== 1'bx) coarse_level = coarse_level + ($itor(coarse) - coarse_level) * lag_step;

        if (^{coarse, trim, half, cal} === 1'bx) begin
            decision = 1'bx;
        end else if (cal) begin
            decision = (vod() > 0.0);
            if (flip_probability > 0.0 && $dist_uniform(seed, 0, 999_999) < $rtoi(flip_probability * 1.0e6)) begin
                decision = !decision;
                flips = flips + 1;
            end
        end else begin
            decision = $dist_uniform(seed, 0, 1);
        end
        q = decision;
        @(negedge strobe);
        #(HOLD_NS);
        q = 1'bx;
    end

endmodule
