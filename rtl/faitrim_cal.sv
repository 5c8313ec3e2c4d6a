// Power-up offset calibration of the faitrim error amplifier.
// After reset the loop stays closed for 15 cycles, long enough for VREF to slew up from the power-up hold at slow_cold, then cal opens it and a 6-bit
// successive-approximation search runs MSB first, four cycles a bit: equalise
// for half a cycle, integrate with the trial code and the half-LSB step for two
// and a half, clock the latch for the last one, and keep the bit when comp is
// high. The loop is then closed on the final code and
// ready rises 12 cycles later. A watchdog trip during the search, or one that
// arrives in the settling wait, restarts it.

`timescale 1ns / 1ps

module faitrim_cal (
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

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [3:0] WAIT_CYCLES = 4'd15;
    localparam logic [3:0] SETTLE_CYCLES = 4'd12;

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        DONE
    } state_t;

    state_t state;
    logic [3:0] count;
    logic [5:0] bit_mask;
    logic [1:0] phase;
    logic [1:0] reset_sync;
    logic [1:0] trip_sync;
    logic run_n;
    logic eq_start;
    logic eq_end;

    // reset release
    // The reset is asserted at once but released on a clock edge, because
    // rst_n combines a pin and analog_ok, neither of which knows the clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // watchdog input
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) trip_sync <= 2'b00;
        else trip_sync <= {trip_sync[0], trip};
    end

    // sequencer
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= WAIT;
            count <= '0;
            bit_mask <= '0;
            phase <= '0;
            cal <= 1'b0;
            eq_start <= 1'b0;
            lclk <= 1'b0;
            half <= 1'b0;
            dac <= MID_CODE;
            ready <= 1'b0;
        end else begin
            eq_start <= 1'b0;

            case (state)
                WAIT: begin
                    if (count == WAIT_CYCLES - 1) begin
                        state <= SEARCH;
                        count <= '0;
                        bit_mask <= 6'b100000;
                        phase <= 2'd0;
                        cal <= 1'b1;
                        half <= 1'b1;
                        eq_start <= 1'b1;
                        dac <= 6'b100000;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (trip_sync[1]) begin
                        state <= WAIT;
                        count <= '0;
                        cal <= 1'b0;
                        half <= 1'b0;
                        lclk <= 1'b0;
                        dac <= MID_CODE;
                    end else if (phase != 2'd3) begin
                        phase <= phase + 1'b1;
                        lclk <= (phase == 2'd2);
                    end else begin
                        lclk <= 1'b0;
                        phase <= 2'd0;
                        bit_mask <= bit_mask >> 1;
                        dac <= (comp ? dac : dac & ~bit_mask) | (bit_mask >> 1);
                        if (bit_mask[0]) begin
                            state <= SETTLE;
                            cal <= 1'b0;
                            half <= 1'b0;
                        end else begin
                            eq_start <= 1'b1;
                        end
                    end
                end

                // A trip that reaches SETTLE came from a pause in the last bit,
                // whose decision was then taken on a stale y, so search again.
                SETTLE: begin
                    if (trip_sync[1]) begin
                        state <= WAIT;
                        count <= '0;
                        dac <= MID_CODE;
                    end else if (count == SETTLE_CYCLES - 1) begin
                        state <= DONE;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DONE: ;

                default: state <= WAIT;
            endcase
        end
    end

    // equalise for the first half cycle of a bit
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) eq_end <= 1'b0;
        else eq_end <= eq_start;
    end

    assign eq = eq_start & ~eq_end;

endmodule
