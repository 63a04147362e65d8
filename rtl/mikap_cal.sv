// =============================================================================
// mikap_cal.sv : start-up calibration of the Mikap oscillator code
// =============================================================================

`timescale 1ns / 1ps

module mikap_cal #(
    parameter int PRECHECK_CYCLES  = 10,  // code 0 while reached is first seen low
    parameter int RECHARGE_TIMEOUT = 40,  // cycles allowed to reach the trip point
    parameter int HOLD_CYCLES      = 8,   // trial code applied, reached held clear
    parameter int LOOK_CYCLES      = 5,   // trial code applied, reached free
    parameter int LOCK_CYCLES      = 8,   // locked code applied with the replica on
    parameter int CLEAR_SETTLE     = 2    // cycles for a clear to pass the synchroniser
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       reached,
    output logic [3:0] code,
    output logic       pump_en,
    output logic       replica_en,
    output logic       reached_clear,
    output logic       ready,
    output logic       cal_error
);

    // -------------------------------------------------------------------------
    // Enable synchroniser
    // -------------------------------------------------------------------------
    // enable clears both flops directly, so the sequencer returns to IDLE at
    // the first edge after a fall. A rise reaches the sequencer only through
    // the second flop, two edges late, so no state flop samples it alone.

    logic enable_meta, enable_sync;
    wire  enable_clear_n = rst_n & enable;

    always_ff @(posedge clk or negedge enable_clear_n) begin
        if (!enable_clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Reached synchroniser
    // -------------------------------------------------------------------------

    logic reached_meta, reached_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reached_meta <= 1'b0;
            reached_sync <= 1'b0;
        end else begin
            reached_meta <= reached;
            reached_sync <= reached_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE,
        PRECHECK,
        PRECHARGE,
        RECHARGE,
        HOLD,
        LOOK,
        LOCK_RECHARGE,
        LOCK,
        DONE,
        FAILED
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [1:0] bit_index;
    logic [3:0] result;
    logic       pump_run, replica_run;

    wire [3:0] trial_code = result + (4'd1 << bit_index) - 4'd1;
    wire       timed_out  = count >= 6'(RECHARGE_TIMEOUT);
    wire       settled    = count >= 6'(CLEAR_SETTLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            bit_index     <= 2'd3;
            result        <= '0;
            code          <= '0;
            pump_run      <= 1'b0;
            replica_run   <= 1'b0;
            reached_clear <= 1'b1;
            ready         <= 1'b0;
            cal_error     <= 1'b0;
        end else begin
            count <= count + 6'd1;

            if (!enable_sync) begin
                state         <= IDLE;
                code          <= '0;
                pump_run      <= 1'b0;
                replica_run   <= 1'b0;
                reached_clear <= 1'b1;
                ready         <= 1'b0;
                cal_error     <= 1'b0;
            end else begin
                case (state)

                    // Start once the synchronised enable is high
                    IDLE: begin
                        state         <= PRECHECK;
                        count         <= '0;
                        bit_index     <= 2'd3;
                        result        <= '0;
                        code          <= '0;
                        pump_run      <= 1'b1;
                        replica_run   <= 1'b1;
                        reached_clear <= 1'b1;
                    end

                    // Code 0 keeps vpgm low while a stuck comparator is looked for
                    PRECHECK: begin
                        reached_clear <= 1'b0;
                        if (count >= 6'(PRECHECK_CYCLES)) begin
                            if (reached_sync) begin
                                state <= FAILED;
                            end else begin
                                state <= PRECHARGE;
                                code  <= 4'd15;
                                count <= '0;
                            end
                        end
                    end

                    PRECHARGE: begin
                        if (reached_sync) begin
                            state         <= HOLD;
                            code          <= trial_code;
                            reached_clear <= 1'b1;
                            count         <= '0;
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    // Code-15 recharge to the trip point ahead of every trial
                    RECHARGE: begin
                        reached_clear <= 1'b0;
                        if (settled && reached_sync) begin
                            state         <= HOLD;
                            code          <= trial_code;
                            reached_clear <= 1'b1;
                            count         <= '0;
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    // The recharge overshoot decays while the latch is held clear
                    HOLD: begin
                        if (count >= 6'(HOLD_CYCLES - 1)) begin
                            state         <= LOOK;
                            reached_clear <= 1'b0;
                            count         <= '0;
                        end
                    end

                    // Only a crossing late in the window passes the trial
                    LOOK: begin
                        if (count >= 6'(LOOK_CYCLES - 1)) begin
                            if (!reached_sync) result <= result + (4'd1 << bit_index);
                            count         <= '0;
                            code          <= 4'd15;
                            reached_clear <= 1'b1;
                            if (bit_index == 2'd0) begin
                                state <= LOCK_RECHARGE;
                            end else begin
                                state     <= RECHARGE;
                                bit_index <= bit_index - 2'd1;
                            end
                        end
                    end

                    LOCK_RECHARGE: begin
                        reached_clear <= 1'b0;
                        if (settled && reached_sync) begin
                            state <= LOCK;
                            code  <= result;
                            count <= '0;
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    LOCK: begin
                        if (count >= 6'(LOCK_CYCLES - 1)) begin
                            state       <= DONE;
                            replica_run <= 1'b0;
                            ready       <= 1'b1;
                        end
                    end

                    DONE: ;

                    FAILED: begin
                        code          <= '0;
                        pump_run      <= 1'b0;
                        replica_run   <= 1'b0;
                        reached_clear <= 1'b1;
                        cal_error     <= 1'b1;
                    end

                    default: state <= FAILED;

                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Pump and replica enables
    // -------------------------------------------------------------------------
    // Gated by the pin itself, so the pump and the replica stop when enable
    // falls even with the bench clock stopped.

    assign pump_en    = pump_run & enable;
    assign replica_en = replica_run & enable;

endmodule
