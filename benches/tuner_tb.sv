`timescale 1ns / 1ps

module tuner_tb;

    localparam real PERIOD = 25.0;
    localparam real SKEW = 7.0;
    localparam int WATCHDOG = 400000;

    // run times
    localparam real RUN_MINIMUM_NS = 8500.0;
    localparam real RUN_LIMIT_NS = 8700.0;
    localparam real TUNE_MINIMUM_NS = 2500.0;
    localparam real TUNE_LIMIT_NS = 2650.0;

    // bias wake after pd and the wait that covers it
    localparam real WAKE_NS = 4300.0;
    localparam real WAIT_NS = 6000.0;

    // master model
    localparam real UNIT_FARADS = 4.893e-12;
    localparam real FIXED_UNITS = 5.51;
    localparam real STEP_UNITS = 0.2159;
    localparam real CONDUCTANCE = 200e-6;
    localparam real WINDOW_SECONDS = 200e-9;
    localparam real REFERENCE_VOLTS = 40e-3;
    localparam int DESIGN_CODE = 6;

    // corner sweep
    localparam real FACTOR_LOW = 0.70;
    localparam real FACTOR_STEP = 0.0025;
    localparam int FACTOR_POINTS = 261;
    localparam real SMALL_OFFSET = 0.3e-3;
    localparam real LARGE_OFFSET = 1.6e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tune = 1'b0;
    logic auto = 1'b1;
    logic pd = 1'b1;
    logic [3:0] trim = 4'd2;
    logic comp;
    wire [3:0] code;
    wire [3:0] master_code;
    wire reset, chop, zero, strobe, rest, done;

    tuner dut (
        .clk(clk), .rst_n(rst_n), .tune(tune), .auto(auto), .pd(pd), .trim(trim), .comp(comp),
        .code(code), .master_code(master_code), .reset(reset), .chop(chop), .zero(zero),
        .strobe(strobe), .rest(rest), .done(done)
    );

    int unknown_outputs;
    logic reset_test_finished;

    tuner_reset_test reset_test (.unknown_outputs(unknown_outputs), .finished(reset_test_finished));

    // clock, held low while stopped
    bit clock_running = 1'b1;
    realtime restart_time;

    initial forever begin
        #(PERIOD / 2);
        clk = clock_running ? ~clk : 1'b0;
    end

    int failures = 0;
    bit verbose = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    function automatic real master_tau(input real code_value, input real factor);
        return UNIT_FARADS * (FIXED_UNITS + STEP_UNITS * code_value) / (2.0 * CONDUCTANCE / factor);
    endfunction

    // The threshold sits half a step (of the design point) below the ratio that hits the target, so the
    // search rounds where it would otherwise truncate.
    function automatic real threshold();
        return WINDOW_SECONDS / master_tau(DESIGN_CODE + 0.5, 1.0);
    endfunction

    // nearest-code rule
    // The chosen code is the largest whose master tau lies less than half a step above the target, so its
    // cutoff is within half a step of the target. The half step is fixed at that of the design point, as a
    // fixed ladder ratio makes it, so a boundary far from code 6 sits up to a tenth of a step from the true
    // midpoint between two codes.
    function automatic int nearest_code(input real factor);
        real half_step;
        real limit;
        int best;
        half_step = 0.5 * STEP_UNITS / (FIXED_UNITS + STEP_UNITS * DESIGN_CODE);
        limit = master_tau(DESIGN_CODE, 1.0) * (1.0 + half_step);
        best = 0;
        for (int c = 1; c < 16; c++)
            if (master_tau(c, factor) < limit) best = c;
        return best;
    endfunction

    function automatic bit near_boundary(input int trial_code, input real factor, input real tolerance);
        real margin;
        if (trial_code < 1 || trial_code > 15) return 1'b0;
        margin = REFERENCE_VOLTS * WINDOW_SECONDS / master_tau(trial_code, factor) - threshold() * REFERENCE_VOLTS;
        return margin <= tolerance && margin >= -tolerance;
    endfunction

    // A comparator offset may move a case only across a boundary that lies within the tolerance.
    function automatic bit accepted(input logic [3:0] result, input real factor, input real tolerance);
        int expected;
        expected = nearest_code(factor);
        if ($isunknown(result)) return 1'b0;
        if (result == expected) return 1'b1;
        if (result == expected - 1 && near_boundary(expected, factor, tolerance)) return 1'b1;
        if (result == expected + 1 && near_boundary(expected + 1, factor, tolerance)) return 1'b1;
        return 1'b0;
    endfunction

    // comparator
    real factor = 1.0;
    real offset_volts = 0.0;
    realtime window_start;
    logic [3:0] window_code;
    real window_seconds;
    real integrated_volts;
    realtime pd_fall_time = 0.0;
    bit decision;

    always @(negedge pd) pd_fall_time = $realtime;

    function automatic bit biased();
        return pd === 1'b0 && $realtime - pd_fall_time >= WAKE_NS;
    endfunction

    always @(negedge reset) begin
        window_start = $realtime;
        window_code = master_code;
    end

    // The latch output is unknown outside the strobe, so a decision taken at the wrong time shows up as a
    // wrong code. Without its bias the model answers the opposite of the true decision, so a trial taken
    // while pd is high or the bias is still waking also shows as a wrong code.
    always @(posedge strobe) begin
        window_seconds = ($realtime - window_start) * 1e-9;
        integrated_volts = REFERENCE_VOLTS * window_seconds / master_tau(window_code, factor);
        decision = integrated_volts > threshold() * REFERENCE_VOLTS + offset_volts;
        #2 comp = biased() ? decision : !decision;
    end

    always @(posedge pd) if (strobe === 1'b1) comp = !decision;

    always @(negedge strobe) #1 comp = 1'bx;

    // monitor
    int cycle = 0;
    bit watching = 1'b0;
    int run_starts = 0;
    int done_rises = 0;
    realtime done_time;
    bit run_active = 1'b0;
    bit abandoned = 1'b0;
    bit code_moved = 1'b0;
    bit apart = 1'b0;
    bit code_shifted = 1'b0;
    logic [3:0] run_code;
    int trials, strobes;
    int reset_rise_cycle, reset_fall_cycle, strobe_rise_cycle;
    int reset_request_cycle = 0;
    int pd_cycle = 0;
    logic [3:0] trial_code;
    logic last_reset, last_chop, last_strobe, last_rest, last_done;

    always @(posedge clk) cycle++;

    always @(posedge done) begin
        done_rises++;
        done_time = $realtime;
    end

    // rst_n and pd act with the clock stopped as well
    always @(negedge rst_n) begin
        reset_request_cycle = cycle;
        run_active = 1'b0;
    end

    always @(posedge pd) if (run_active) abandoned = 1'b1;

    // no trial while pd is high or before the wait after it
    always @(posedge strobe) if (watching && pd !== 1'b0) fail("strobe rose while pd is high");

    always @(negedge rest) if (watching && pd !== 1'b0) fail("rest fell while pd is high");

    always @(negedge reset) begin
        if (watching && pd !== 1'b0) fail("bank reset fell while pd is high");
        else if (watching && $realtime - pd_fall_time < WAIT_NS)
            fail($sformatf("a trial began %0.1f ns after pd fell", $realtime - pd_fall_time));
    end

    // pins that a case holds still
    bit code_frozen = 1'b0;
    logic [3:0] frozen_code;
    bit done_held = 1'b0;
    bit rest_held = 1'b0;

    task automatic freeze_code();
        frozen_code = code;
        code_frozen = 1'b1;
    endtask

    // the code may follow the run's result once done has risen
    always @(code) begin
        if (code_frozen && code !== frozen_code) begin
            fail($sformatf("code moved from %0d to %0d while it had to hold", frozen_code, code));
            code_frozen = 1'b0;
        end
    end

    always @(posedge done) code_frozen = 1'b0;

    always @(negedge done) begin
        if (done_held) begin
            fail("done fell while it had to hold");
            done_held = 1'b0;
        end
    end

    always @(negedge rest) begin
        if (rest_held) begin
            fail("rest fell while it had to hold");
            rest_held = 1'b0;
        end
    end

    always @(negedge clk) begin
        if (watching) begin
            // runs
            if (last_rest && !rest) begin
                run_starts++;
                run_active = 1'b1;
                abandoned = 1'b0;
                code_moved = 1'b0;
                run_code = code;
                trials = 0;
                strobes = 0;
            end
            if (rst_n !== 1'b1) reset_request_cycle = cycle;
            if (pd !== 1'b0) pd_cycle = cycle;
            if (run_active && code !== run_code && !code_moved) begin
                fail($sformatf("code moved from %0d to %0d during a run", run_code, code));
                code_moved = 1'b1;
            end

            // bank reset and zeroing
            if (zero !== reset && !apart) fail("zero and reset differ");
            apart = zero !== reset;
            if (reset && !last_reset) begin
                reset_rise_cycle = cycle;
                if (run_active && !abandoned && !(last_strobe && !strobe)) fail("bank reset did not rise with the strobe's fall");
            end
            if (!reset && last_reset) begin
                trials++;
                trial_code = master_code;
                code_shifted = 1'b0;
                if (!run_active) fail("bank reset released outside a run");
                if (cycle - reset_rise_cycle < 16) fail($sformatf("bank reset high for %0d periods", cycle - reset_rise_cycle));
                if (trials > 1 && cycle - reset_rise_cycle != 16) fail($sformatf("trial %0d zeroed for %0d periods", trials, cycle - reset_rise_cycle));
                reset_fall_cycle = cycle;
            end
            if (!reset && master_code !== trial_code && !code_shifted) begin
                fail("master code moved inside a window");
                code_shifted = 1'b1;
            end

            // chopper
            if (chop && reset) fail("chop high during the bank reset");
            if (chop && !last_chop && cycle - reset_fall_cycle != 4) fail($sformatf("chop rose %0d periods into the window", cycle - reset_fall_cycle));
            if (!chop && last_chop && strobes != trials && !abandoned) fail("chop fell inside the window");

            // strobe
            if (strobe && !last_strobe) begin
                strobes++;
                strobe_rise_cycle = cycle;
                if (!run_active) fail("strobe outside a run");
                if (cycle - reset_fall_cycle != 8) fail($sformatf("window of %0d periods", cycle - reset_fall_cycle));
                if (!chop) fail("chop low at the strobe");
                if (strobes != trials) fail($sformatf("%0d strobes in %0d trials", strobes, trials));
            end
            if (!strobe && last_strobe && cycle - strobe_rise_cycle != 1) fail($sformatf("strobe high for %0d periods", cycle - strobe_rise_cycle));

            // end of a run
            if (done && !last_done) begin
                if (!run_active) fail("done rose outside a run");
                if (strobes != 4) fail($sformatf("%0d strobes in a run", strobes));
                if (!rest) fail("rest low at done");
                run_active = 1'b0;
            end
            if (rest && !last_rest && run_active) begin
                if (!abandoned) fail("run ended without done");
                run_active = 1'b0;
            end

            // done may fall while resting only at rst_n or at a tune edge while pd is high
            if (!done && last_done && rest && cycle - reset_request_cycle > 4 && cycle - pd_cycle > 4) fail("done fell while resting");
        end

        last_reset = reset;
        last_chop = chop;
        last_strobe = strobe;
        last_rest = rest;
        last_done = done;
    end

    // stimulus helpers
    task automatic settle_input();
        @(posedge clk);
        #SKEW;
    endtask

    task automatic await_done(input int previous_rises, input int limit);
        int n;
        n = 0;
        while (done_rises == previous_rises && n < limit) begin
            @(posedge clk);
            n++;
        end
        #1;
    endtask

    task automatic check_run_time(input realtime start, input real minimum, input real limit, input string cause);
        real elapsed;
        elapsed = done_time - start;
        if (elapsed < minimum || elapsed > limit)
            fail($sformatf("done %0.1f ns after %s, expected %0.0f to %0.0f ns", elapsed, cause, minimum, limit));
    endtask

    task automatic stop_clock();
        @(negedge clk);
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        restart_time = $realtime;
        clock_running = 1'b1;
    endtask

    task automatic pulse_reset();
        settle_input();
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #SKEW rst_n = 1'b1;
    endtask

    // a run from a tune edge, left running
    task automatic request_run(input real corner_factor);
        factor = corner_factor;
        settle_input();
        tune = 1'b1;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
    endtask

    task automatic power_down_running(input int periods);
        settle_input();
        pd = 1'b1;
        repeat (periods) @(posedge clk);
        #SKEW pd = 1'b0;
    endtask

    // clk held low while pd is high, as the datasheet requires
    task automatic power_down_stopped(input real high_ns);
        stop_clock();
        #SKEW pd = 1'b1;
        #(high_ns) pd = 1'b0;
        #(3.3 * PERIOD) start_clock();
    endtask

    // The new run must end once, after the whole wait and the trials, with the code held until done.
    task automatic await_rerun(input realtime start, input int previous_rises, input string cause);
        await_done(previous_rises, 400);
        if (done_rises == previous_rises) fail($sformatf("no done after %s", cause));
        else check_run_time(start, RUN_MINIMUM_NS, RUN_LIMIT_NS, cause);
        code_frozen = 1'b0;
        repeat (2) @(posedge clk);
        #SKEW;
        if (master_code !== code) fail($sformatf("master code %0d and code %0d differ after %s", master_code, code, cause));
    endtask

    // one run from a tune edge, result read two periods after done
    task automatic tuned_run(input real corner_factor, output logic [3:0] result);
        int previous_rises;
        realtime start;
        factor = corner_factor;
        previous_rises = done_rises;
        settle_input();
        tune = 1'b1;
        start = $realtime;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        await_done(previous_rises, 200);
        if (done_rises == previous_rises) begin
            fail($sformatf("no done after a tune edge at f = %0.4f", corner_factor));
            result = 4'bx;
            return;
        end
        check_run_time(start, TUNE_MINIMUM_NS, TUNE_LIMIT_NS, "a tune edge");
        repeat (2) @(posedge clk);
        #SKEW;
        result = code;
        if (master_code !== code) fail($sformatf("master code %0d and code %0d differ after a run", master_code, code));
    endtask

    // corner sweep, counting results outside the rule
    task automatic sweep(input real offset, input real tolerance, input bit report, output int outside, output int moved);
        logic [3:0] result;
        real corner_factor;
        offset_volts = offset;
        outside = 0;
        moved = 0;
        for (int i = 0; i < FACTOR_POINTS; i++) begin
            corner_factor = FACTOR_LOW + i * FACTOR_STEP;
            tuned_run(corner_factor, result);
            if (!accepted(result, corner_factor, tolerance)) begin
                outside++;
                if (report)
                    fail($sformatf("f = %0.4f, offset %0.2f mV: code %0d, nearest %0d", corner_factor, offset * 1e3, result, nearest_code(corner_factor)));
            end else if (result != nearest_code(corner_factor)) begin
                moved++;
            end
        end
        offset_volts = 0.0;
        if (verbose) $display("sweep with offset %0.2f mV: %0d outside, %0d moved", offset * 1e3, outside, moved);
    endtask

    logic [3:0] result;
    logic [3:0] last_finished;
    int outside, moved, starts;
    realtime start;
    int previous_rises;
    bit other_code;

    initial begin
        if ($test$plusargs("verbose")) verbose = 1'b1;

        // model
        if (nearest_code(1.0) != DESIGN_CODE) fail($sformatf("model: nearest code at f = 1 is %0d", nearest_code(1.0)));
        if (nearest_code(FACTOR_LOW) != 15 || nearest_code(FACTOR_LOW + (FACTOR_POINTS - 1) * FACTOR_STEP) != 0)
            fail("model: the sweep does not reach both ends of the code range");

        // power-up with pd high and the clock running
        factor = 0.9;
        repeat (4) @(posedge clk);
        #SKEW rst_n = 1'b1;
        watching = 1'b1;
        repeat (4) @(posedge clk);
        #SKEW;
        if (code !== 4'd6) fail($sformatf("code %0d after power-up, expected 6", code));
        freeze_code();
        rest_held = 1'b1;
        repeat (120) @(posedge clk);
        #SKEW;
        if (done !== 1'b0) fail("done high while pd held the first run");
        rest_held = 1'b0;
        pd = 1'b0;
        start = $realtime;
        await_rerun(start, 0, "pd's fall after power-up");
        if (code !== nearest_code(0.9)) fail($sformatf("code %0d after power-up at f = 0.9, nearest %0d", code, nearest_code(0.9)));

        // corner sweeps
        sweep(0.0, 0.0, 1'b1, outside, moved);
        sweep(SMALL_OFFSET, SMALL_OFFSET, 1'b1, outside, moved);
        if (moved == 0) fail("an offset of +0.3 mV moved no case");
        sweep(-SMALL_OFFSET, SMALL_OFFSET, 1'b1, outside, moved);
        if (moved == 0) fail("an offset of -0.3 mV moved no case");

        // A positive offset of more than half a step undoes the threshold's shift and the search truncates.
        // The check must catch it.
        sweep(LARGE_OFFSET, SMALL_OFFSET, 1'b0, outside, moved);
        if (outside == 0) fail("an offset of +1.6 mV passed the check");

        // tune edges during a run
        starts = run_starts;
        factor = 1.1;
        previous_rises = done_rises;
        settle_input();
        tune = 1'b1;
        start = $realtime;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        repeat (30) @(posedge clk);
        #SKEW tune = 1'b1;
        repeat (20) @(posedge clk);
        #SKEW tune = 1'b0;
        repeat (20) @(posedge clk);
        #SKEW tune = 1'b1;
        await_done(previous_rises, 200);
        if (done_rises == previous_rises) fail("no done after a tune edge during a run");
        else check_run_time(start, TUNE_MINIMUM_NS, TUNE_LIMIT_NS, "the first tune edge");
        repeat (150) @(posedge clk);
        #SKEW tune = 1'b0;
        if (run_starts != starts + 1) fail($sformatf("%0d runs from tune edges during a run", run_starts - starts));
        if (code !== nearest_code(1.1)) fail($sformatf("code %0d after tune edges during a run, nearest %0d", code, nearest_code(1.1)));
        last_finished = code;

        // auto changing during a run
        factor = 0.85;
        starts = run_starts;
        previous_rises = done_rises;
        settle_input();
        tune = 1'b1;
        start = $realtime;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        repeat (30) @(posedge clk);
        #SKEW auto = 1'b0;
        repeat (20) @(posedge clk);
        #SKEW auto = 1'b1;
        repeat (10) @(posedge clk);
        #SKEW auto = 1'b0;
        await_done(previous_rises, 200);
        if (done_rises == previous_rises) fail("no done with auto changing during a run");
        else check_run_time(start, TUNE_MINIMUM_NS, TUNE_LIMIT_NS, "a tune edge with auto changing");
        other_code = 1'b0;
        repeat (6) begin
            @(negedge clk);
            if (code !== last_finished && code !== trim) other_code = 1'b1;
        end
        if (other_code) fail("code took a value other than the last code or trim after a run ended with auto low");
        if (code !== trim) fail($sformatf("code %0d after a run ended with auto low, trim %0d", code, trim));
        if (master_code !== nearest_code(0.85)) fail($sformatf("master code %0d after auto changed during a run, nearest %0d", master_code, nearest_code(0.85)));
        settle_input();
        auto = 1'b1;
        repeat (150) @(posedge clk);
        #SKEW;
        if (code !== nearest_code(0.85)) fail($sformatf("code %0d after auto returned, nearest %0d", code, nearest_code(0.85)));
        if (run_starts != starts + 1) fail($sformatf("%0d runs with auto changing during a run", run_starts - starts));
        last_finished = code;

        // rst_n during a run
        factor = 1.2;
        previous_rises = done_rises;
        request_run(factor);
        repeat (60) @(posedge clk);
        pulse_reset();
        start = $realtime;
        repeat (2) @(posedge clk);
        #SKEW;
        if (code !== 4'd6) fail($sformatf("code %0d after rst_n during a run, expected 6", code));
        freeze_code();
        await_rerun(start, previous_rises, "rst_n during a run");
        if (code !== nearest_code(1.2)) fail($sformatf("code %0d after the run that follows rst_n, nearest %0d", code, nearest_code(1.2)));

        // auto low
        starts = run_starts;
        settle_input();
        auto = 1'b0;
        repeat (6) @(posedge clk);
        for (int t = 0; t < 16; t++) begin
            #SKEW trim = 4'(t);
            repeat (2) @(posedge clk);
            #1;
            if (code !== trim) fail($sformatf("code %0d with auto low and trim %0d", code, trim));
            if (rest !== 1'b1) fail("rest low with auto low");
        end
        for (int t = 0; t < 3; t++) begin
            #SKEW tune = 1'b1;
            repeat (4) @(posedge clk);
            #SKEW tune = 1'b0;
            repeat (120) @(posedge clk);
        end
        if (run_starts != starts) fail($sformatf("%0d runs with auto low", run_starts - starts));

        // rst_n with auto low, then auto high
        trim = 4'd3;
        factor = 0.95;
        settle_input();
        rst_n = 1'b0;
        #1;
        if (code !== 4'd6) fail($sformatf("code %0d during rst_n with auto low, expected 6", code));
        repeat (4) @(posedge clk);
        #SKEW rst_n = 1'b1;
        other_code = 1'b0;
        repeat (5) begin
            @(negedge clk);
            if (code !== 4'd6 && code !== trim) other_code = 1'b1;
        end
        if (other_code) fail("code took a value other than 6 or trim after rst_n with auto low");
        if (code !== trim) fail($sformatf("code %0d five periods after rst_n with auto low, trim %0d", code, trim));
        freeze_code();
        previous_rises = done_rises;
        auto = 1'b1;
        start = $realtime;
        await_done(previous_rises, 400);
        if (done_rises == previous_rises) fail("no done after auto rose");
        else check_run_time(start, RUN_MINIMUM_NS, RUN_LIMIT_NS, "auto's rise");
        repeat (2) @(posedge clk);
        #SKEW;
        if (code !== nearest_code(0.95)) fail($sformatf("code %0d after a run started by auto, nearest %0d", code, nearest_code(0.95)));

        // rst_n while idle
        factor = 1.05;
        previous_rises = done_rises;
        pulse_reset();
        start = $realtime;
        repeat (4) @(posedge clk);
        #SKEW;
        if (code !== 4'd6) fail($sformatf("code %0d after rst_n while idle, expected 6", code));
        await_rerun(start, previous_rises, "rst_n while idle");
        if (code !== nearest_code(1.05)) fail($sformatf("code %0d after the run that follows rst_n while idle, nearest %0d", code, nearest_code(1.05)));

        // pd in a window, clock running
        previous_rises = done_rises;
        request_run(1.1);
        freeze_code();
        repeat (2) @(posedge strobe);
        repeat (20) @(posedge clk);
        power_down_running(40);
        start = $realtime;
        await_rerun(start, previous_rises, "pd's fall in a window");
        if (code !== nearest_code(1.1)) fail($sformatf("code %0d after pd in a window, nearest %0d", code, nearest_code(1.1)));

        // pd in the last strobe, clock running
        previous_rises = done_rises;
        request_run(0.8);
        freeze_code();
        repeat (4) @(posedge strobe);
        #SKEW pd = 1'b1;
        repeat (40) @(posedge clk);
        #SKEW pd = 1'b0;
        start = $realtime;
        await_rerun(start, previous_rises, "pd's fall in the last strobe");
        if (code !== nearest_code(0.8)) fail($sformatf("code %0d after pd in the last strobe, nearest %0d", code, nearest_code(0.8)));

        // pd in a bank reset, clock stopped
        previous_rises = done_rises;
        request_run(1.25);
        freeze_code();
        @(posedge strobe);
        repeat (6) @(posedge clk);
        power_down_stopped(2000.0);
        await_rerun(restart_time, previous_rises, "the clock's restart after pd in a bank reset");
        if (code !== nearest_code(1.25)) fail($sformatf("code %0d after pd in a bank reset, nearest %0d", code, nearest_code(1.25)));

        // pd in the last strobe, clock stopped
        previous_rises = done_rises;
        request_run(0.75);
        freeze_code();
        repeat (4) @(posedge strobe);
        power_down_stopped(2000.0);
        await_rerun(restart_time, previous_rises, "the clock's restart after pd in the last strobe");
        if (code !== nearest_code(0.75)) fail($sformatf("code %0d after pd in the last strobe with the clock stopped, nearest %0d", code, nearest_code(0.75)));

        // rst_n while pd is high, clock stopped
        factor = 1.15;
        previous_rises = done_rises;
        stop_clock();
        #SKEW pd = 1'b1;
        #100 rst_n = 1'b0;
        #100;
        if (code !== 4'd6) fail($sformatf("code %0d during rst_n with pd high, expected 6", code));
        if (done !== 1'b0) fail("done high during rst_n with pd high");
        freeze_code();
        #100 rst_n = 1'b1;
        #2000 pd = 1'b0;
        #(3.3 * PERIOD) start_clock();
        await_rerun(restart_time, previous_rises, "the clock's restart after rst_n with pd high");
        if (code !== nearest_code(1.15)) fail($sformatf("code %0d after rst_n with pd high, nearest %0d", code, nearest_code(1.15)));

        // tune edge while pd is high, clock running
        factor = 0.95;
        previous_rises = done_rises;
        freeze_code();
        settle_input();
        pd = 1'b1;
        repeat (20) @(posedge clk);
        #SKEW tune = 1'b1;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        repeat (40) @(posedge clk);
        #SKEW;
        if (done !== 1'b0) fail("done high after a tune edge while pd is high");
        if (rest !== 1'b1) fail("rest low after a tune edge while pd is high");
        pd = 1'b0;
        start = $realtime;
        await_rerun(start, previous_rises, "pd's fall after a tune edge");
        if (code !== nearest_code(0.95)) fail($sformatf("code %0d after a tune edge while pd is high, nearest %0d", code, nearest_code(0.95)));

        // tune raised while pd is high, clock stopped
        factor = 1.05;
        previous_rises = done_rises;
        freeze_code();
        stop_clock();
        #SKEW pd = 1'b1;
        #500 tune = 1'b1;
        #1500 pd = 1'b0;
        #(3.3 * PERIOD) start_clock();
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        await_rerun(restart_time, previous_rises, "the clock's restart with tune high");
        if (code !== nearest_code(1.05)) fail($sformatf("code %0d after tune rose with pd high, nearest %0d", code, nearest_code(1.05)));

        // tune edge in the wait after pd
        factor = 1.3;
        previous_rises = done_rises;
        freeze_code();
        power_down_running(40);
        start = $realtime;
        repeat (40) @(posedge clk);
        #SKEW tune = 1'b1;
        repeat (4) @(posedge clk);
        #SKEW tune = 1'b0;
        await_rerun(start, previous_rises, "pd's fall with a tune edge 1 us later");
        if (code !== nearest_code(1.3)) fail($sformatf("code %0d after a tune edge in the wait after pd, nearest %0d", code, nearest_code(1.3)));

        // pd while idle, then a tune edge once the bias is up
        starts = run_starts;
        previous_rises = done_rises;
        freeze_code();
        done_held = 1'b1;
        rest_held = 1'b1;
        power_down_running(40);
        repeat (300) @(posedge clk);
        power_down_stopped(2000.0);
        repeat (300) @(posedge clk);
        #SKEW;
        if (run_starts != starts || done_rises != previous_rises) fail("pd while idle started a run");
        if (done !== 1'b1) fail("done low after pd while idle");
        code_frozen = 1'b0;
        done_held = 1'b0;
        rest_held = 1'b0;
        tuned_run(0.88, result);
        if (result !== nearest_code(0.88)) fail($sformatf("code %0d after pd while idle, nearest %0d", result, nearest_code(0.88)));

        finish();
    end

    task automatic finish();
        wait (reset_test_finished === 1'b1);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        repeat (WATCHDOG) @(posedge clk);
        fail("watchdog: the bench did not finish");
        finish();
    end

endmodule

module tuner_reset_test (
    output int unknown_outputs,
    output logic finished
);

    localparam real PERIOD = 25.0;
    localparam real SKEW = 7.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tune = 1'b0;
    logic auto = 1'b1;
    logic pd = 1'b0;
    logic [3:0] trim = 4'd9;
    logic comp = 1'b0;
    wire [3:0] code;
    wire [3:0] master_code;
    wire reset, chop, zero, strobe, rest, done;

    tuner dut (
        .clk(clk), .rst_n(rst_n), .tune(tune), .auto(auto), .pd(pd), .trim(trim), .comp(comp),
        .code(code), .master_code(master_code), .reset(reset), .chop(chop), .zero(zero),
        .strobe(strobe), .rest(rest), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    logic [13:0] outputs;
    logic [13:0] unknown;
    string names[14] = '{"done", "rest", "strobe", "zero", "chop", "reset",
                         "master_code[0]", "master_code[1]", "master_code[2]", "master_code[3]",
                         "code[0]", "code[1]", "code[2]", "code[3]"};

    assign outputs = {code, master_code, reset, chop, zero, strobe, rest, done};

    // Every output is watched through a whole run after reset, with the comparator held low.
    initial begin
        finished = 1'b0;
        unknown = '0;
        repeat (4) @(posedge clk);
        #SKEW rst_n = 1'b1;
        repeat (400) begin
            for (int i = 0; i < 14; i++)
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            @(negedge clk);
        end
        for (int i = 0; i < 14; i++)
            if (unknown[i]) $display("unknown after reset: %s", names[i]);
        unknown_outputs = $countones(unknown);
        finished = 1'b1;
    end

endmodule
