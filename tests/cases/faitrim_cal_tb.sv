// Icarus smoke testbench of faitrim_cal against an ideal offset model

`timescale 1ns / 1ps

module faitrim_cal_tb;

    localparam real PERIOD = 500.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic comp = 1'b0;
    logic trip = 1'b0;
    wire cal, eq, lclk, half, ready;
    wire [5:0] dac;

    real offset_code = 32.0;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer lclk_pulses = 0;
    integer cal_cycles = 0;
    integer ready_wait = 0;
    realtime eq_rise = 0.0;
    realtime eq_width = 0.0;

    faitrim_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .trip(trip),
        .cal(cal), .eq(eq), .lclk(lclk), .half(half), .dac(dac), .ready(ready)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // amplifier and latch model
    // comp is 1 when the offset, in LSBs, is above the DAC value, which is
    // code + 0.5 with half low and code with half high.
    function automatic real dac_value();
        return $itor(dac) + (half ? 0.0 : 0.5);
    endfunction

    always @(posedge lclk) begin
        lclk_pulses = lclk_pulses + 1;
        comp <= #50 (offset_code > dac_value());
    end

    // watchdog model
    always @(negedge cal) trip <= #20 1'b0;

    // bookkeeping
    // Icarus gets $isunknown wrong on a concatenation, so reduce with XOR.
    function automatic bit outputs_unknown();
        return (^{cal, eq, lclk, half, dac, ready}) === 1'bx;
    endfunction

    always @(posedge eq) eq_rise = $realtime;
    always @(negedge eq) eq_width = $realtime - eq_rise;

    always @(posedge clk) begin
        if (cal) cal_cycles = cal_cycles + 1;
        if (outputs_unknown()) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output at %0.0f ns: cal=%b eq=%b lclk=%b half=%b dac=%b ready=%b",
                     $realtime, cal, eq, lclk, half, dac, ready);
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s at %0.0f ns", message, $realtime);
        end
    endtask

    task automatic check_closed_loop(input string where);
        check(cal === 1'b0 && eq === 1'b0 && lclk === 1'b0 && half === 1'b0 && dac === 6'd32,
              {"closed loop at mid code ", where});
    endtask

    function automatic integer expected_code(input real offset);
        integer code;
        code = $rtoi($floor(offset));
        if (offset == $floor(offset)) code = code - 1;
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    // one calibration from reset
    task automatic calibrate(input real offset, input integer trip_at_pulse);
        integer cycles_to_ready;
        integer timeout;
        real residual;
        offset_code = offset;
        rst_n = 1'b0;
        #(PERIOD * 2);
        check_closed_loop("in reset");
        check(ready === 1'b0, "ready low in reset");
        lclk_pulses = 0;
        cal_cycles = 0;
        ready_wait = 0;
        @(negedge clk) rst_n = 1'b1;

        timeout = 0;
        cycles_to_ready = 2 + 15 + 18 + 12;
        if (trip_at_pulse > 0) begin
            wait (lclk_pulses == trip_at_pulse);
            #100 trip = 1'b1;
            // A trip in the last bit lands after cal has fallen, so wait for the mid code.
            fork : restart
                wait (cal === 1'b0 && dac === 6'd32);
                repeat (6) @(posedge clk);
            join_any
            disable restart;
            check(cal === 1'b0 && dac === 6'd32 && half === 1'b0, "mid code after a trip");
            // count the restarted search from the same point of the wait
            timeout = 0;
            cycles_to_ready = 15 + 18 + 12;
            lclk_pulses = 0;
            cal_cycles = 0;
        end
        while (ready !== 1'b1 && timeout < 200) begin
            @(posedge clk) #1;
            timeout = timeout + 1;
        end

        #1;
        residual = offset - dac_value();
        $display("offset %0.2f LSB: code %0d, residual %0.2f LSB, %0d cycles to ready, eq %0.0f ns",
                 offset, dac, residual, timeout, eq_width);
        check(ready === 1'b1, "ready rises");
        check(dac == expected_code(offset), $sformatf("final code %0d for offset %0.2f (expected %0d)",
                                                        dac, offset, expected_code(offset)));
        check(cal === 1'b0 && half === 1'b0 && lclk === 1'b0 && eq === 1'b0, "loop closed when ready");
        check(lclk_pulses == 6, $sformatf("six latch clocks (%0d)", lclk_pulses));
        check(cal_cycles == 18, $sformatf("cal high for 18 cycles (%0d)", cal_cycles));
        check(eq_width > PERIOD / 2 - 1 && eq_width < PERIOD / 2 + 1, "eq high for half a cycle");
        check(timeout == cycles_to_ready, $sformatf("ready after %0d cycles (%0d)", cycles_to_ready, timeout));
    endtask

    initial begin
        // reset with the clock idle
        #1 rst_n = 1'b0;
        #10;
        check_closed_loop("with the clock idle");
        if (outputs_unknown()) unknown_outputs = unknown_outputs + 1;
        clock_on = 1'b1;

        calibrate(0.3, 0);
        calibrate(10.7, 0);
        calibrate(31.9, 0);
        calibrate(32.2, 0);
        calibrate(47.25, 0);
        calibrate(63.6, 0);
        calibrate(-4.0, 0);
        calibrate(70.0, 0);

        // watchdog trip during the third bit and during the last one
        calibrate(21.4, 3);
        check(trip === 1'b0, "trip cleared by the closed loop");
        calibrate(41.6, 6);
        check(trip === 1'b0, "trip cleared by the closed loop");

        // reset during the search
        offset_code = 5.5;
        rst_n = 1'b0;
        #(PERIOD * 2);
        @(negedge clk) rst_n = 1'b1;
        repeat (21) @(posedge clk);
        #1 rst_n = 1'b0;
        #1 check_closed_loop("after a reset during the search");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
