// Self-checking bench of the controller around the analog model
`timescale 1ns / 1ps

module jured_ctrl_tb #(
    parameter int SETTLE_FRAMES = 16,
    parameter int VOTES = 63,
    parameter int FLIP_SEED = 7,
    parameter int DETECT_SEED = 11
);

    localparam real PERIOD_NS = 8.0;
    localparam int FRAME_CYCLES = 7;
    localparam int DETECT_FRAMES = 12;
    localparam int COARSE_WAITS = 54;
    localparam int FINE_WAIT = 20;
    localparam int SEARCH_FRAMES = SETTLE_FRAMES + 7 * VOTES + COARSE_WAITS + FINE_WAIT + 6 * VOTES + 1;
    localparam real TIE = 1.0e-9;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic recal = 1'b0;
    logic q, int_en, rst, strobe, cal, half, det, cal_done, cal_rail;
    logic [6:0] coarse;
    logic [5:0] trim;

    jured_ctrl #(.SETTLE_FRAMES(SETTLE_FRAMES), .VOTES(VOTES)) dut (.*);

    jured_analog_model model (.strobe, .cal, .coarse, .trim, .half, .q);

    always #(PERIOD_NS / 2) clk = ~clk;

    // tallies
    int checks = 0;
    int failures = 0;
    int searches = 0;
    int fine_code_min = 63;
    int fine_code_max = 0;
    real centred_residual_max = 0.0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("miss: %s: %s (offset %.3f, ratio %.2f, half step %.2f, coarse %0d, trim %0d, half %b, cal_rail %b)",
                         case_name, what, model.offset, model.ratio, model.half_step, coarse, trim, half, cal_rail);
        end
    endtask

    // Monitors, sampled just before each edge: frame timing against a reference count, cal
    // against cal_done, det low while searching, and det after each detection frame. They cost
    // as much as the controller, so the long sweep runs without them.
    bit watching = 1;
    logic [2:0] phase = 3'd0;
    logic [2:0] frame_pattern[FRAME_CYCLES] = '{3'b100, 3'b100, 3'b010, 3'b010, 3'b010, 3'b010, 3'b001};
    bit timing_miss = 0;
    bit cal_miss = 0;
    bit det_in_search = 0;
    bit det_miss = 0;
    int det_frames = 0;
    bit det_due = 0;
    logic det_expected;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 3'd0;
        else phase <= (phase == 3'(FRAME_CYCLES - 1)) ? 3'd0 : phase + 3'd1;
    end

    initial forever begin
        wait (watching);
        @(posedge clk or negedge rst_n);
        if (!rst_n) begin
            det_due = 0;
        end else begin
            if ({rst, int_en, strobe} !== frame_pattern[phase]) timing_miss = 1;
            if (cal === cal_done) cal_miss = 1;
            if (cal !== 1'b0 && det !== 1'b0) det_in_search = 1;

            // a frame end that restarted the search sets cal again, and det is not due
            if (det_due && cal === 1'b0) begin
                det_frames++;
                if (det !== det_expected) det_miss = 1;
            end
            det_due = (strobe === 1'b1 && cal === 1'b0);
            det_expected = model.decision;
        end
    end

    task automatic clear_monitors();
        timing_miss = 0;
        cal_miss = 0;
        det_in_search = 0;
        det_miss = 0;
        det_frames = 0;
    endtask

    task automatic set_analog(input real offset, ratio, half_step, flip_probability);
        model.offset = offset;
        model.ratio = ratio;
        model.half_step = half_step;
        model.flip_probability = flip_probability;
    endtask

    // asynchronous reset, off the clock edges
    task automatic pulse_reset();
        @(negedge clk);
        #1.3 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #2.9 rst_n = 1'b1;
    endtask

    task automatic wait_frames(input int frames);
        #(frames * FRAME_CYCLES * PERIOD_NS);
    endtask

    task automatic wait_done(output bit done);
        fork : waiting
            wait (cal_done === 1'b1);
            wait_frames(2 * SEARCH_FRAMES);
        join_any
        disable waiting;
        done = (cal_done === 1'b1);
        wait_frames(DETECT_FRAMES);
    endtask

    task automatic check_monitors();
        if (watching) begin
            check(!timing_miss, "frame timing");
            check(!cal_miss, "cal is the inverse of cal_done");
            check(!det_in_search, "det low while searching");
            check(!det_miss && det_frames >= DETECT_FRAMES - 1, "det carries each frame's decision");
        end
        clear_monitors();
    endtask

    task automatic check_codes(input int coarse_code, fine_code);
        check(coarse === 7'(coarse_code) && trim === 6'(fine_code),
              $sformatf("codes equal the reference search's (%0d, %0d)", coarse_code, fine_code));
    endtask

    // codes of the ideal search on the settled model
    task automatic check_reference();
        int coarse_code, fine_code;
        model.reference(coarse_code, fine_code);
        check_codes(coarse_code, fine_code);
    endtask

    task automatic check_residual(input bit centred);
        real residual = model.settled_vod();
        check(^{coarse, trim, half} !== 1'bx && residual >= -(1.0 - model.half_step) - TIE && residual <= model.half_step + TIE,
              $sformatf("residual %.3f inside the search's interval", residual));
        if (centred) begin
            check(residual >= -0.5 && residual <= 0.5, $sformatf("residual %.3f within half a step", residual));
            if (residual > centred_residual_max) centred_residual_max = residual;
            if (-residual > centred_residual_max) centred_residual_max = -residual;
        end
    endtask

    task automatic check_inside(input bit done);
        check(done, "search ends");
        check(half === 1'b1, "half step on");
        check(cal_rail === 1'b0, "cal_rail low");
        check(coarse !== 7'd0 && coarse !== 7'd127, "coarse end code off the rails");
        check(trim !== 6'd0 && trim !== 6'd63, "fine end code off the rails");
        if (^trim !== 1'bx) begin
            if (trim < fine_code_min) fine_code_min = trim;
            if (trim > fine_code_max) fine_code_max = trim;
        end
    endtask

    // one search from reset, judged against the reference codes where they are exact
    task automatic search(input real offset, ratio, half_step, flip_probability, input bit exact, centred);
        bit done;
        set_analog(offset, ratio, half_step, flip_probability);
        pulse_reset();
        clear_monitors();
        wait_done(done);
        searches++;
        check_inside(done);
        check_residual(centred);
        if (exact) begin
            check_reference();
        end
        check_monitors();
    endtask

    // offsets beyond the coarse reach
    task automatic rail(input real offset, ratio, input int coarse_code, fine_code);
        bit done;
        set_analog(offset, ratio, 0.5, 0.0);
        pulse_reset();
        clear_monitors();
        wait_done(done);
        searches++;
        check(done, "search ends");
        check(cal_done === 1'b1, "cal_done asserted");
        check(cal_rail === 1'b1, "cal_rail asserted");
        check_codes(coarse_code, fine_code);
        check_monitors();
    endtask

    task automatic check_restarted();
        check(cal === 1'b1 && cal_done === 1'b0 && cal_rail === 1'b0 && det === 1'b0, "searching again");
        check(coarse === 7'd64 && trim === 6'd8 && half === 1'b0, "codes back at the start");
    endtask

    task automatic pulse_recal(input int cycles);
        @(negedge clk);
        #2.2 recal = 1'b1;
        repeat (cycles) @(negedge clk);
        #0.7 recal = 1'b0;
    endtask

    // recal during detection restarts the search for a drifted offset
    task automatic recal_in_detection(input real first, second, ratio);
        bit done;
        set_analog(first, ratio, 0.5, 0.0);
        pulse_reset();
        clear_monitors();
        wait_done(done);
        check_reference();

        model.offset = second;
        pulse_recal(3);
        wait_frames(2);
        check_restarted();
        wait_done(done);
        searches += 2;
        check_inside(done);
        check_residual(1);
        check_reference();
        check_monitors();
    endtask

    // a recal held high starts one search, and its falling edge starts none
    task automatic recal_held(input real offset, ratio);
        bit done;
        set_analog(offset + 200.0, ratio, 0.5, 0.0);
        pulse_reset();
        wait_done(done);
        model.offset = offset;
        clear_monitors();
        @(negedge clk);
        #3.1 recal = 1'b1;
        wait_frames(2);
        check_restarted();
        wait_done(done);
        searches += 2;
        check_inside(done);
        check_reference();
        @(negedge clk);
        #1.9 recal = 1'b0;
        wait_frames(3);
        check(cal === 1'b0 && cal_done === 1'b1, "falling recal starts no search");
        check_monitors();
    endtask

    // recal in the middle of a search restarts it
    task automatic recal_in_search(input real first, second, ratio, input int after_frames);
        bit done;
        set_analog(first, ratio, 0.5, 0.0);
        pulse_reset();
        clear_monitors();
        wait_frames(after_frames);
        model.offset = second;
        pulse_recal(2);
        wait_frames(2);
        check_restarted();
        wait_done(done);
        searches++;
        check_inside(done);
        check_reference();
        check_monitors();
    endtask

    // reset in the middle of a search: reset values at once, then a clean search
    task automatic reset_in_search(input real first, second, ratio, input int after_frames);
        bit done;
        set_analog(first, ratio, 0.5, 0.0);
        pulse_reset();
        clear_monitors();
        wait_frames(after_frames);
        @(negedge clk);
        #1.1 rst_n = 1'b0;
        #0.5;
        check_restarted();
        check(rst === 1'b1 && int_en === 1'b0 && strobe === 1'b0, "frame back at its reset cycle");
        model.offset = second;
        repeat (3) @(posedge clk);
        #2.6 rst_n = 1'b1;
        wait_done(done);
        searches++;
        check_inside(done);
        check_residual(1);
        check_reference();
        check_monitors();
    endtask

    int centre_k[] = '{0, 1, 3, 8, 17, 30, 46, 95, 212, 431, 867, 1312, 1930};
    real centre_ratio[] = '{32.0, 39.0, 46.0};
    real centre_half[] = '{0.48, 0.50, 0.52};
    real sweep_ratio[] = '{31.5, 46.7};
    real sweep_half[] = '{0.52, 0.48};

    initial begin
        model.seed = DETECT_SEED;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // offsets at k + 1/2 +- 0.05 steps, whole ratios so that the fraction reaches the residual
        case_name = "centred";
        foreach (centre_ratio[r])
            foreach (centre_k[i])
                for (int sign = -1; sign <= 1; sign += 2)
                    for (int side = -1; side <= 1; side += 2)
                        search(sign * (centre_k[i] + 0.5 + 0.05 * side), centre_ratio[r], centre_half[r], 0.0, 1, 1);

        // two coarse steps in quarter fine steps, both signs, at the ends of the ratio's range
        watching = 0;
        foreach (sweep_ratio[r]) begin
            case_name = $sformatf("sweep at ratio %.1f", sweep_ratio[r]);
            for (int i = 0; i <= $rtoi(8.0 * sweep_ratio[r]) + 1; i++) begin
                search(0.25 * i, sweep_ratio[r], sweep_half[r], 0.0, 0, 0);
                if (i > 0) search(-0.25 * i, sweep_ratio[r], sweep_half[r], 0.0, 0, 0);
            end
        end
        watching = 1;

        // Beyond the coarse reach both stages end on their rails; just beyond it the fine stage
        // still centres the output and the coarse end code alone raises cal_rail.
        case_name = "rails";
        foreach (sweep_ratio[r]) begin
            rail(70.0 * sweep_ratio[r], sweep_ratio[r], 0, 0);
            rail(-70.0 * sweep_ratio[r], sweep_ratio[r], 127, 63);
            rail(64.0 * sweep_ratio[r] + 23.0 + 0.5, sweep_ratio[r], 0, 7);
            rail(-63.0 * sweep_ratio[r] + 23.0 - 0.5, sweep_ratio[r], 127, 8);
        end

        // Every window's decision flips with probability 0.2, whatever its margin. A 63-vote
        // majority then goes wrong with probability 5e-8, about 3e-5 wrong decisions expected
        // over the 676 of these searches, so every code must equal the clean search's.
        case_name = "flips";
        model.seed = FLIP_SEED;
        foreach (centre_k[i])
            for (int sign = -1; sign <= 1; sign += 2)
                for (int side = -1; side <= 1; side += 2)
                    search(sign * (centre_k[i] + 0.5 + 0.05 * side), 39.0, 0.5, 0.2, 1, 1);
        model.flip_probability = 0.0;
        model.seed = DETECT_SEED;
        check(model.flips > 2000, $sformatf("flips applied (%0d)", model.flips));

        // restarts
        case_name = "recal in detection";
        recal_in_detection(212.55, 249.45, 39.0);
        recal_in_detection(-95.45, -58.55, 46.0);
        case_name = "recal held";
        recal_held(-30.45, 32.0);
        case_name = "recal in search";
        recal_in_search(431.55, -17.45, 39.0, SETTLE_FRAMES + 150);
        case_name = "reset in coarse search";
        reset_in_search(867.45, -46.55, 39.0, SETTLE_FRAMES + 200);
        case_name = "reset in fine search";
        reset_in_search(-1312.55, 8.45, 46.0, SETTLE_FRAMES + 7 * VOTES + COARSE_WAITS + FINE_WAIT + 3 * VOTES);

        $display("searches = %0d", searches);
        $display("checks = %0d", checks);
        $display("flips = %0d", model.flips);
        $display("fine_code_min = %0d", fine_code_min);
        $display("fine_code_max = %0d", fine_code_max);
        $display("centred_residual_max = %.4f", centred_residual_max);
        $display("failures = %0d", failures);
        $display("logic bench complete");
        $finish;
    end

endmodule
