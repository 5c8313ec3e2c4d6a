// Top of the calibration FSM for ngspice's d_cosim, never synthesised

`timescale 1ns / 1ps

module faitrim_cal_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       trip,
    output logic       cal,
    output logic       eq,
    output logic       lclk,
    output logic       half,
    output logic [5:0] dac,
    output logic       ready
);

    // The d_cosim shim writes 0 to every input before any process runs, so a
    // reset that is low from time zero would never show as an edge and the
    // registers would stay unknown until the first clock. Silicon resets on
    // the level, so hold the reset released for the first nanosecond.
    logic power_up = 1'b1;

    // power-up state of the registers
    // Silicon flops wake up in any state when VDDD rises. A testbench can load
    // one at +fsm_wake_ns=T (0 by default) from +fsm_state=V or from
    // +fsm_seed=S. The reset is released for 1 ns around the load, like at time
    // zero, so a reset that the circuit holds low clears the load as the level
    // would in silicon, and one that is high leaves the state to run on.
    // Bits of V from the LSB: state 2, count 4, bit_mask 6, phase 2,
    // reset_sync 2, trip_sync 2, eq_start, eq_end, cal, lclk, half, dac 6, ready.
    longint unsigned wake_ns = 0;
    logic [31:0] wake_state;
    int seed;
    bit load;

    initial begin
        load = 1'b0;
        if ($value$plusargs("fsm_state=%d", wake_state)) load = 1'b1;
        else if ($value$plusargs("fsm_seed=%d", seed)) begin
            wake_state = $random(seed);
            load = 1'b1;
        end
        void'($value$plusargs("fsm_wake_ns=%d", wake_ns));

        if (load && wake_ns > 0) begin
            #1 power_up = 1'b0;
            #(wake_ns - 1) power_up = 1'b1;
        end
        if (load) begin
            $display("faitrim_cal_cosim: registers loaded with %0d at %0t", wake_state, $time);
            case (wake_state[1:0])
                2'd0: core.state = core.WAIT;
                2'd1: core.state = core.SEARCH;
                2'd2: core.state = core.SETTLE;
                default: core.state = core.DONE;
            endcase
            core.count = wake_state[5:2];
            core.bit_mask = wake_state[11:6];
            core.phase = wake_state[13:12];
            core.reset_sync = wake_state[15:14];
            core.trip_sync = wake_state[17:16];
            core.eq_start = wake_state[18];
            core.eq_end = wake_state[19];
            core.cal = wake_state[20];
            core.lclk = wake_state[21];
            core.half = wake_state[22];
            core.dac = wake_state[28:23];
            core.ready = wake_state[29];
        end
        #1 power_up = 1'b0;
    end

    faitrim_cal core (
        .clk(clk), .rst_n(rst_n | power_up), .comp(comp), .trip(trip),
        .cal(cal), .eq(eq), .lclk(lclk), .half(half), .dac(dac), .ready(ready)
    );

endmodule
