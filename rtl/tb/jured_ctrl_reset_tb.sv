// Reset test of the controller, for the RTL and for the gate-level netlist alike
`timescale 1ns / 1ps

module jured_ctrl_reset_tb;

    localparam real PERIOD_NS = 8.0;
    localparam int FRAME_CYCLES = 7;
    localparam int SETTLE_FRAMES = 1400;
    localparam int SEARCH_FRAMES = SETTLE_FRAMES + 1000;
    localparam int OUTPUTS = 21;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic recal = 1'b0;
    logic q, int_en, rst, strobe, cal, half, det, cal_done, cal_rail;
    logic [6:0] coarse;
    logic [5:0] trim;

    // No parameters are overridden, so that the netlist, built with the defaults, fits here too.
    jured_ctrl dut (.*);

    jured_analog_model model (.strobe, .cal, .coarse, .trim, .half, .q);

    always #(PERIOD_NS / 2) clk = ~clk;

    wire [OUTPUTS-1:0] outputs = {int_en, rst, strobe, cal, coarse, trim, half, det, cal_done, cal_rail};

    function automatic string output_name(input int i);
        if (i >= 10 && i < 17) return $sformatf("coarse[%0d]", i - 10);
        if (i >= 4 && i < 10) return $sformatf("trim[%0d]", i - 4);
        case (i)
            0: return "cal_rail";
            1: return "cal_done";
            2: return "det";
            3: return "half";
            17: return "cal";
            18: return "strobe";
            19: return "rst";
            default: return "int_en";
        endcase
    endfunction

    // Every output bit is sampled each nanosecond, half a nanosecond off the edges and the unit
    // delays of the cell models, from one period after reset is first asserted.
    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    initial begin
        #(PERIOD_NS + 0.5);
        forever begin
            if ($isunknown(outputs))
                for (int i = 0; i < OUTPUTS; i++)
                    if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            samples++;
            #1;
        end
    end

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("miss: %s (coarse %b, trim %b, half %b, det %b, cal %b, cal_done %b, cal_rail %b)",
                     what, coarse, trim, half, det, cal, cal_done, cal_rail);
        end
    endtask

    task automatic check_reset_values(input string what);
        check(coarse === 7'd64 && trim === 6'd8 && half === 1'b0 && det === 1'b0, {what, ": codes at their reset values"});
        check(cal === 1'b1 && cal_done === 1'b0 && cal_rail === 1'b0, {what, ": flags at their reset values"});
        check(rst === 1'b1 && int_en === 1'b0 && strobe === 1'b0, {what, ": frame at its reset cycle"});
    endtask

    task automatic wait_frames(input int frames);
        #(frames * FRAME_CYCLES * PERIOD_NS);
    endtask

    task automatic search_ends(input string what);
        int coarse_code, fine_code;
        fork : waiting
            wait (cal_done === 1'b1);
            wait_frames(SEARCH_FRAMES);
        join_any
        disable waiting;
        check(cal_done === 1'b1, {what, ": search ends"});
        model.reference(coarse_code, fine_code);
        check(coarse === 7'(coarse_code) && trim === 6'(fine_code), {what, ": codes equal the reference search's"});
        wait_frames(20);
    endtask

    initial begin
        model.offset = 300.45;
        model.ratio = 40.3;
        model.half_step = 0.5;
        model.seed = 5;

        // power-up under reset, released off the edges
        #(5 * PERIOD_NS + 3.3);
        check_reset_values("power-up reset");
        rst_n = 1'b1;
        search_ends("first search");

        // recal from detection
        model.offset = -611.55;
        #2.1 recal = 1'b1;
        #(3 * PERIOD_NS) recal = 1'b0;
        wait_frames(2);
        check(cal_done === 1'b0, "recal starts a search");
        search_ends("recal");

        // reset in the middle of the fine search, held for two and a half cycles
        model.offset = 45.45;
        #3.7 recal = 1'b1;
        #(3 * PERIOD_NS) recal = 1'b0;
        wait_frames(SETTLE_FRAMES + 700);
        #1.4 rst_n = 1'b0;
        #1.5 check_reset_values("reset in search");
        #(2.5 * PERIOD_NS) rst_n = 1'b1;
        search_ends("search after reset");

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) $display("unknown: %s", output_name(i));
        $display("samples = %0d", samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test complete");
        $finish;
    end

endmodule
