// Self-checking Icarus bench of faitrim_cal around a behavioural amplifier, latch and watchdog

`timescale 1ns / 1ps

module faitrim_cal_tb;

    localparam real PERIOD = 500.0;
    localparam real WATCHDOG = 4000.0;
    localparam real PAUSE_TIME = 8000.0;
    localparam real BRIEF_PAUSE_TIME = 1000.0;
    localparam real DECISION_DELAY = 50.0;
    localparam real TRIP_CLEAR = 20.0;
    localparam real SAMPLE = 25.0;
    // Stage-1 gain at the StrongARM gates in mV a trim LSB: a copy of the decision bench's worst
    // sample at tt (schematic, four clock cycles a bit) gave about 34 mV at the last bit.
    localparam real NOMINAL_GAIN = 34.0;
    localparam real TIME_LIMIT = 100.0e6;
    localparam integer SYNC_CYCLES = 2;
    localparam integer WAIT_CYCLES = 15;
    localparam integer BIT_CYCLES = 4;
    localparam integer SEARCH_CYCLES = 24;
    localparam integer SETTLE_CYCLES = 12;
    localparam integer RESTART_CYCLES = 4;
    localparam integer READY_TIMEOUT = 400;
    localparam integer PRINTED_FAILURES = 40;

    typedef enum {WAIT, SEARCH, SETTLE, DONE} stage_t;
    typedef enum {NOTHING, RESET, PAUSE, BRIEF_PAUSE, PAUSED_RESET} action_t;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic comp = 1'b0;
    logic trip = 1'b0;
    wire cal, eq, lclk, half, ready;
    wire [5:0] dac;

    integer failures = 0;
    integer unknown_outputs = 0;

    faitrim_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .trip(trip),
        .cal(cal), .eq(eq), .lclk(lclk), .half(half), .dac(dac), .ready(ready)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            if (failures <= PRINTED_FAILURES) $display("FAIL %s at %0.0f ns", message, $realtime);
            if (failures == PRINTED_FAILURES) $display("FAIL further failures are counted but not printed");
        end
    endtask

    function automatic bit loop_closed();
        return cal === 1'b0 && eq === 1'b0 && lclk === 1'b0 && half === 1'b0 && dac === 6'd32 && ready === 1'b0;
    endfunction

    task automatic check_closed_loop(input string where);
        check(loop_closed(), $sformatf("closed loop at mid code %s (cal=%b eq=%b lclk=%b half=%b dac=%0d ready=%b)",
                                       where, cal, eq, lclk, half, dac, ready));
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // amplifier and latch model
    // The offset is in trim LSB at the amplifier input, the stage-1 gain in mV at the latch
    // gates per LSB, and the latch's own offset in mV at its gates.
    real offset_lsb = 0.0;
    real stage1_gain = NOMINAL_GAIN;
    real latch_offset_mv = 0.0;

    // The half step takes the trial half an LSB below its code, which is what makes the search
    // round: code c then holds offsets from c - 0.5 to c + 0.5 LSB.
    function automatic real latch_input_mv();
        real half_step;
        half_step = half ? -0.5 : 0.0;
        return stage1_gain * (offset_lsb - $itor(dac) - half_step) + latch_offset_mv;
    endfunction

    function automatic integer expected_code(input real offset, input real latch_mv, input real gain);
        integer code;
        code = $rtoi($ceil(offset + latch_mv / gain + 0.5)) - 1;
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    // watchdog model
    // The ramp restarts when cal rises and on each rising edge of lclk; trip then holds until cal
    // falls. It is polled off the clock's grid so that trip never lands on a clock edge.
    realtime ramp_start = 0.0;
    integer trips = 0;

    always @(posedge cal or posedge lclk) ramp_start = $realtime;
    always @(negedge cal) trip <= #(TRIP_CLEAR) 1'b0;
    always @(posedge trip) trips++;

    initial begin
        #5;
        forever begin
            if (cal === 1'b1 && $realtime - ramp_start >= WATCHDOG) trip = 1'b1;
            #10;
        end
    end

    // edge counts
    integer rising_edges = 0;
    integer clock_edges = 0;

    always @(posedge clk) rising_edges++;
    always @(clk) clock_edges++;

    // one bit of the search
    integer searches = 0;
    integer search_start = 0;
    integer search_cycles = 0;
    integer latch_clocks = 0;
    integer eq_rise_edge = 0;
    integer lclk_rise_edge = 0;
    realtime eq_fall = 0.0;
    bit equalised = 1'b0;
    bit decision;
    logic [5:0] integrate_code;
    logic [5:0] trial;
    logic [5:0] trial_mask;
    logic [5:0] decided_code;

    always @(posedge cal) begin
        searches++;
        search_start = rising_edges;
        search_cycles = 0;
        latch_clocks = 0;
        trial = 6'd32;
        trial_mask = 6'd32;
    end

    always @(posedge clk) if (cal === 1'b1) search_cycles++;

    always @(posedge eq) begin
        eq_rise_edge = clock_edges;
        equalised = 1'b1;
    end

    always @(negedge eq) begin
        eq_fall = $realtime;
        integrate_code = dac;
        if (rst_n === 1'b1) check(clock_edges == eq_rise_edge + 1, "eq high for half a cycle");
    end

    // A decision taken after y has integrated for longer than the watchdog waits is taken on a
    // drifted y. We invert it, the worst that can happen, so that a search which carries on
    // after a pause ends on a wrong code.
    always @(posedge lclk) begin
        lclk_rise_edge = clock_edges;
        latch_clocks++;
        check(cal === 1'b1 && half === 1'b1, "loop open with the half step at the latch clock");
        check(equalised, "y equalised before each latch clock");
        check(clock_edges == eq_rise_edge + 6, "latch clocked three cycles after eq rises");
        check(dac === integrate_code, "trial steady while y integrates");
        check(dac === trial, $sformatf("trial %0d at the latch clock (expected %0d)", dac, trial));
        decision = latch_input_mv() > 0.0;
        if ($realtime - eq_fall > WATCHDOG) decision = !decision;
        comp <= #(DECISION_DELAY) decision;
        decided_code = decision ? trial : trial & ~trial_mask;
        trial = decided_code | (trial_mask >> 1);
        trial_mask = trial_mask >> 1;
        equalised = 1'b0;
    end

    always @(negedge lclk) begin
        if (rst_n === 1'b1) check(clock_edges == lclk_rise_edge + 2, "latch clock high for one cycle");
    end

    integer ready_rises = 0;
    integer ready_edge = 0;

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = rising_edges;
    end

    // output sampling
    // Every output is read off the clock's grid from the first reset on, clock or no clock.
    task automatic sample_outputs();
        integer unknown;
        unknown = 0;
        if ((^cal) === 1'bx) unknown++;
        if ((^eq) === 1'bx) unknown++;
        if ((^lclk) === 1'bx) unknown++;
        if ((^half) === 1'bx) unknown++;
        if ((^dac) === 1'bx) unknown++;
        if ((^ready) === 1'bx) unknown++;
        if (unknown > 0) begin
            if (unknown_outputs < PRINTED_FAILURES)
                $display("unknown output at %0.0f ns: cal=%b eq=%b lclk=%b half=%b dac=%b ready=%b",
                         $realtime, cal, eq, lclk, half, dac, ready);
            unknown_outputs += unknown;
        end else begin
            check(half === cal, "half high exactly while cal is high");
            check(!(eq && lclk), "eq and lclk never high together");
            check(cal || !(eq || lclk), "eq and lclk only with the loop open");
            check(!(cal && ready), "ready only with the loop closed");
        end
    endtask

    initial begin
        wait (rst_n === 1'b0);
        #(SAMPLE / 2);
        forever begin
            sample_outputs();
            #(SAMPLE);
        end
    end

    // stepping to a point of the sequence
    // Returns 1 ns after the rising edge that starts the chosen cycle. Every wait is bounded, so
    // that a broken sequence fails here rather than hanging the run.
    function automatic logic watched(input stage_t stage);
        return stage == DONE ? ready : cal;
    endfunction

    task automatic go_to(input stage_t stage, input integer bit_index, input integer phase, output bit reached);
        integer waited;
        logic target;
        logic previous;
        logic now;

        // SEARCH waits for cal to rise, SETTLE for it to fall and DONE for ready to rise
        target = stage != SETTLE;
        previous = watched(stage);
        waited = 0;
        reached = stage == WAIT;
        if (stage == WAIT) begin
            repeat (SYNC_CYCLES + 5) @(posedge clk);
            #1;
        end
        while (!reached && waited < READY_TIMEOUT) begin
            @(posedge clk) #1;
            now = watched(stage);
            reached = previous !== target && now === target;
            previous = now;
            waited++;
        end
        check(reached, $sformatf("%s reached", stage.name()));

        if (reached && stage == SEARCH && BIT_CYCLES * bit_index + phase > 0) begin
            repeat (BIT_CYCLES * bit_index + phase) @(posedge clk);
            #1;
        end
        if (reached && (stage == SETTLE || stage == DONE)) begin
            repeat (stage == SETTLE ? 4 : 2) @(posedge clk);
            #1;
        end
    endtask

    function automatic string place(input stage_t stage, input integer bit_index, input integer phase, input real at);
        string where;
        string level;
        if (stage == SEARCH) where = $sformatf("bit %0d phase %0d", bit_index, phase);
        else where = stage.name();
        if (at < PERIOD / 2) level = "high";
        else level = "low";
        return $sformatf("%s, %0.0f ns, clock %s", where, at, level);
    endfunction

    task automatic release_reset(output integer release_edge);
        @(negedge clk) rst_n = 1'b1;
        release_edge = rising_edges;
        searches = 0;
        trips = 0;
        ready_rises = 0;
    endtask

    // one calibration from reset, with a reset or a clock pause at the chosen point
    task automatic calibrate(input string group, input real offset, input real latch_mv, input real gain,
                             input action_t action, input stage_t stage, input integer bit_index,
                             input integer phase, input real at, output integer code);
        integer release_edge;
        integer closed_edge;
        integer waited;
        integer expected;
        bit reached;
        bit restart;
        string where;

        offset_lsb = offset;
        latch_offset_mv = latch_mv;
        stage1_gain = gain;
        expected = expected_code(offset, latch_mv, gain);
        if (action == NOTHING) where = "undisturbed";
        else where = {action.name(), " in ", place(stage, bit_index, phase, at)};
        restart = action == PAUSE && stage == SEARCH;

        // fresh reset
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 check_closed_loop({"in reset before ", where});
        release_reset(release_edge);

        // disturbance
        if (action != NOTHING) go_to(stage, bit_index, phase, reached);
        if (action != NOTHING && reached) begin
            #(at - 1.0);
            case (action)
                RESET: begin
                    rst_n = 1'b0;
                    #0.01 check_closed_loop({"at once on a reset in ", where});
                    repeat (2) @(posedge clk);
                    #1 check_closed_loop({"while reset is held after ", where});
                    release_reset(release_edge);
                end

                PAUSE, BRIEF_PAUSE: begin
                    clock_on = 1'b0;
                    #(action == PAUSE ? PAUSE_TIME : BRIEF_PAUSE_TIME);
                    check(trip === restart, $sformatf("watchdog trip %b after %s", trip, where));
                    clock_on = 1'b1;
                    if (restart) begin
                        waited = 0;
                        while (!loop_closed() && waited < RESTART_CYCLES) begin
                            @(posedge clk) #1;
                            waited++;
                        end
                        closed_edge = rising_edges;
                        check(loop_closed(), {"closed loop at mid code within four cycles of the clock after ", where});
                    end
                end

                // analog_ok falls once the watchdog has tripped
                PAUSED_RESET: begin
                    clock_on = 1'b0;
                    #(WATCHDOG + 1000.0);
                    check(trip === 1'b1, {"watchdog trip in the pause before ", where});
                    rst_n = 1'b0;
                    #0.01 check_closed_loop({"at once on a reset in ", where, " with the clock stopped"});
                    #100 check(trip === 1'b0, "trip cleared by the reset");
                    #1000;
                    check_closed_loop({"with the clock stopped in reset after ", where});
                    clock_on = 1'b1;
                    repeat (2) @(posedge clk);
                    #1 check_closed_loop({"while reset is held after ", where});
                    release_reset(release_edge);
                end

                default: ;
            endcase
        end

        // calibration to the end
        waited = 0;
        while (ready !== 1'b1 && waited < READY_TIMEOUT) begin
            @(posedge clk) #1;
            waited++;
        end
        repeat (3) @(posedge clk);
        #1;
        code = dac;
        $display("case %s (%s): offset %0.2f LSB, latch %0.1f mV, gain %0.1f mV/LSB, code %0d, ready %0d cycles after release",
                 group, where, offset, latch_mv, gain, dac, ready_edge - release_edge);

        check(ready === 1'b1 && ready_rises == 1, $sformatf("ready risen once (%0d) after %s", ready_rises, where));
        check(dac === expected, $sformatf("final code %0d for offset %0.2f LSB (expected %0d) after %s",
                                          dac, offset, expected, where));
        check(dac === decided_code, $sformatf("final code %0d as the decisions call for (%0d)", dac, decided_code));
        check(cal === 1'b0 && eq === 1'b0 && lclk === 1'b0 && half === 1'b0, "loop closed when ready");
        check(latch_clocks == 6, $sformatf("six latch clocks in the last search (%0d) after %s", latch_clocks, where));
        check(search_cycles == SEARCH_CYCLES, $sformatf("cal high for %0d cycles (%0d) after %s",
                                                        SEARCH_CYCLES, search_cycles, where));
        check(ready_edge - search_start == SEARCH_CYCLES + SETTLE_CYCLES,
              $sformatf("ready %0d cycles after the search starts (%0d) after %s",
                        SEARCH_CYCLES + SETTLE_CYCLES, ready_edge - search_start, where));
        check(searches == (restart ? 2 : 1), $sformatf("%0d searches after %s", searches, where));
        check(trips == (restart ? 1 : 0), $sformatf("%0d watchdog trips after %s", trips, where));
        check(trip === 1'b0, "trip clear with the loop closed");
        if (restart)
            check(search_start - closed_edge >= WAIT_CYCLES,
                  $sformatf("loop closed for %0d cycles before the search restarts after %s",
                            search_start - closed_edge, where));
        else
            check(ready_edge - release_edge == SYNC_CYCLES + WAIT_CYCLES + SEARCH_CYCLES + SETTLE_CYCLES,
                  $sformatf("ready %0d cycles after release after %s", ready_edge - release_edge, where));
    endtask

    task automatic calibrate_plain(input string group, input real offset, input real latch_mv, input real gain,
                                   output integer code);
        calibrate(group, offset, latch_mv, gain, NOTHING, WAIT, 0, 0, 0.0, code);
    endtask

    // every phase of the search, and the states around it
    task automatic disturb_everywhere(input string group, input action_t action, input integer stride);
        integer code;
        integer index;
        real offset;
        real at;
        index = 0;
        for (integer level = 0; level < 2; level++) begin
            at = level == 0 ? PERIOD / 4 : 3 * PERIOD / 4;
            for (integer bit_index = 0; bit_index < 6; bit_index++)
                for (integer phase = 0; phase < BIT_CYCLES; phase++) begin
                    offset = $itor((stride * index + 5) % 64) + 0.3;
                    calibrate(group, offset, 0.0, NOMINAL_GAIN, action, SEARCH, bit_index, phase, at, code);
                    index++;
                end
            calibrate(group, 21.3, 0.0, NOMINAL_GAIN, action, WAIT, 0, 0, at, code);
            calibrate(group, 44.7, 0.0, NOMINAL_GAIN, action, SETTLE, 0, 0, at, code);
            calibrate(group, 9.6, 0.0, NOMINAL_GAIN, action, DONE, 0, 0, at, code);
        end
    endtask

    initial begin
        integer code;

        // reset with the clock idle
        #1 rst_n = 1'b0;
        #(4 * PERIOD);
        check_closed_loop("with the clock idle");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_closed_loop("with the clock running in reset");

        // whole range and beyond both ends
        for (integer k = -3; k <= 66; k++)
            calibrate_plain("range", $itor(k) + (k % 2 != 0 ? 0.3 : -0.3), 0.0, NOMINAL_GAIN, code);
        calibrate_plain("range", -40.0, 0.0, NOMINAL_GAIN, code);
        calibrate_plain("range", 150.0, 0.0, NOMINAL_GAIN, code);

        // rounding at each half-LSB boundary
        for (integer boundary = 0; boundary < 63; boundary++) begin
            calibrate_plain("boundary", boundary + 0.48, 0.0, NOMINAL_GAIN, code);
            check(code == boundary, $sformatf("code %0d just below boundary %0d.5", code, boundary));
            calibrate_plain("boundary", boundary + 0.52, 0.0, NOMINAL_GAIN, code);
            check(code == boundary + 1, $sformatf("code %0d just above boundary %0d.5", code, boundary));
        end

        // latch offset and stage-1 gain
        calibrate_plain("latch", 20.3, 10.0, NOMINAL_GAIN, code);
        calibrate_plain("latch", 20.3, -10.0, NOMINAL_GAIN, code);
        calibrate_plain("latch", 40.0, 6.0, 40.0, code);
        calibrate_plain("latch", 40.0, 6.0, 8.0, code);
        calibrate_plain("latch", -0.3, 13.0, NOMINAL_GAIN, code);
        calibrate_plain("latch", 63.2, -13.0, NOMINAL_GAIN, code);
        calibrate_plain("latch", 32.4, -4.0, 4.0, code);
        calibrate_plain("latch", 10.45, 2.0, NOMINAL_GAIN, code);

        // resets and long clock pauses in every phase
        disturb_everywhere("reset", RESET, 23);
        disturb_everywhere("pause", PAUSE, 37);

        // pauses shorter than the watchdog
        calibrate("pause", 27.8, 0.0, NOMINAL_GAIN, BRIEF_PAUSE, SEARCH, 2, 1, PERIOD / 4, code);
        calibrate("pause", 27.8, 0.0, NOMINAL_GAIN, BRIEF_PAUSE, SEARCH, 2, 1, 3 * PERIOD / 4, code);

        // analog_ok falling off the clock's grid, with the clock running and stopped
        calibrate("analog_ok", 36.2, 0.0, NOMINAL_GAIN, RESET, SEARCH, 1, 0, 40.0, code);
        calibrate("analog_ok", 36.2, 0.0, NOMINAL_GAIN, RESET, SEARCH, 3, 3, 90.0, code);
        calibrate("analog_ok", 12.9, 0.0, NOMINAL_GAIN, RESET, SEARCH, 4, 1, 475.0, code);
        calibrate("analog_ok", 12.9, 0.0, NOMINAL_GAIN, RESET, SEARCH, 5, 2, 333.0, code);
        calibrate("analog_ok", 58.1, 0.0, NOMINAL_GAIN, RESET, WAIT, 0, 0, 111.0, code);
        calibrate("analog_ok", 58.1, 0.0, NOMINAL_GAIN, RESET, SETTLE, 0, 0, 260.0, code);
        calibrate("analog_ok", 3.4, 0.0, NOMINAL_GAIN, PAUSED_RESET, SEARCH, 2, 2, 60.0, code);
        calibrate("analog_ok", 3.4, 0.0, NOMINAL_GAIN, PAUSED_RESET, SEARCH, 2, 2, 310.0, code);

        report();
    end

    initial begin
        #(TIME_LIMIT);
        check(1'b0, "bench finished within its time limit");
        report();
    end

endmodule
