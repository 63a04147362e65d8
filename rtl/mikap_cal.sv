// =============================================================================
// mikap_cal.sv : calibration and modes of the Mikap pump
// =============================================================================

`timescale 1ns / 1ps

module mikap_cal #(
    parameter int PRECHECK_CYCLES  = 10,  // code 0 while reached is first seen low
    parameter int RECHARGE_TIMEOUT = 40,  // cycles allowed for any wait for reached
    parameter int HOLD_CYCLES      = 8,   // trial code applied, reached held clear
    parameter int LOOK_CYCLES      = 5,   // trial code applied, reached free
    parameter int LOCK_CYCLES      = 8,   // locked code applied with the replica on
    parameter int CLEAR_SETTLE     = 2,   // cycles for a clear to pass the synchroniser
    parameter int DISCHARGE_CYCLES = 10,  // pump off ahead of the verify level
    parameter int FIRE_MIN_CYCLES  = 10   // shortest plateau
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       reached,
    input  logic       verify,
    input  logic       zap,
    input  logic [4:0] width,
    output logic [3:0] code,
    output logic [1:0] level,
    output logic       trial,
    output logic       pump_en,
    output logic       replica_en,
    output logic       reached_clear,
    output logic       fire,
    output logic       ready,
    output logic       cal_error
);

    localparam logic [1:0] LEVEL_REGULATE = 2'b00;  // 7.0 V, or 7.1 V with trial
    localparam logic [1:0] LEVEL_VERIFY   = 2'b01;  // 5.0 V
    localparam logic [1:0] LEVEL_PEAK     = 2'b10;  // 8.25 V
    localparam logic [1:0] LEVEL_PLATEAU  = 2'b11;  // 6.75 V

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
    // Input synchronisers
    // -------------------------------------------------------------------------
    // zap counts only as a rise seen while the sequencer regulates at 7.0 V
    // (DONE): outside DONE the zap history (zap_sync and zap_last) is held
    // high, so a rise counts only when the pin was sampled low at or after the
    // edge that raised ready and high after it. A zap that rose before ready,
    // during verify or during a pulse is ignored until it falls and rises again.

    typedef enum logic [4:0] {
        IDLE,
        PRECHECK,
        PRECHARGE,
        RECHARGE,
        HOLD,
        LOOK,
        LOCK_RECHARGE,
        LOCK,
        DONE,
        FAILED,
        VERIFY_DISCHARGE,
        VERIFY_ENTRY,
        VERIFY_DONE,
        RETURN,
        PULSE_PEAK,
        PULSE_FIRE
    } state_t;

    state_t state;

    logic reached_meta, reached_sync;
    logic verify_meta, verify_sync;
    logic zap_meta, zap_sync, zap_last;
    wire  zap_held = (state != DONE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reached_meta <= 1'b0;
            reached_sync <= 1'b0;
            verify_meta  <= 1'b0;
            verify_sync  <= 1'b0;
            zap_meta     <= 1'b0;
            zap_sync     <= 1'b1;
            zap_last     <= 1'b1;
        end else begin
            reached_meta <= reached;
            reached_sync <= reached_meta;
            verify_meta  <= verify;
            verify_sync  <= verify_meta;
            zap_meta     <= zap;
            zap_sync     <= zap_meta | zap_held;
            zap_last     <= zap_sync | zap_held;
        end
    end

    wire zap_rise = zap_sync & ~zap_last;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // A change of tap or of pump_en is made only while reached_clear has been
    // high since the edge before it, and the clear is held for CLEAR_SETTLE
    // cycles after it, so neither a crossing from before the change nor the
    // comparator's answer to the old tap can pass as a fresh crossing.
    //
    // While ready is high (DONE and VERIFY_DONE) the latch is re-armed after
    // every crossing: a clear held for CLEAR_SETTLE cycles, then a wait of up
    // to RECHARGE_TIMEOUT cycles from the clear for the next crossing. The
    // clear acts on the latch alone; the pump clock is gated by above. A level
    // that the locked code no longer reaches (an overload, a shorted fuse)
    // ends in FAILED, so ready falls, cal_error rises and pump_en drops.

    logic [5:0] count;
    logic [1:0] bit_index;
    logic [3:0] result;
    logic [4:0] fire_cycles;
    logic       pump_run, replica_run, fire_run, ready_run;

    wire [3:0] trial_code = result + (4'd1 << bit_index) - 4'd1;
    wire       timed_out  = count >= 6'(RECHARGE_TIMEOUT);
    wire       settled    = count >= 6'(CLEAR_SETTLE);
    wire       released   = count >= 6'(CLEAR_SETTLE - 1);
    wire [4:0] width_used = (width < 5'(FIRE_MIN_CYCLES)) ? 5'(FIRE_MIN_CYCLES) : width;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            bit_index     <= 2'd3;
            result        <= '0;
            fire_cycles   <= 5'(FIRE_MIN_CYCLES);
            code          <= '0;
            level         <= LEVEL_REGULATE;
            trial         <= 1'b0;
            fire_run      <= 1'b0;
            pump_run      <= 1'b0;
            replica_run   <= 1'b0;
            reached_clear <= 1'b1;
            ready_run     <= 1'b0;
            cal_error     <= 1'b0;
        end else begin
            count <= count + 6'd1;

            if (!enable_sync) begin
                state         <= IDLE;
                code          <= '0;
                level         <= LEVEL_REGULATE;
                trial         <= 1'b0;
                fire_run      <= 1'b0;
                pump_run      <= 1'b0;
                replica_run   <= 1'b0;
                reached_clear <= 1'b1;
                ready_run     <= 1'b0;
                cal_error     <= 1'b0;
            end else begin
                case (state)

                    // Start once the synchronised enable is high; the search
                    // runs at the trial level
                    IDLE: begin
                        state         <= PRECHECK;
                        count         <= '0;
                        bit_index     <= 2'd3;
                        result        <= '0;
                        code          <= '0;
                        trial         <= 1'b1;
                        pump_run      <= 1'b1;
                        replica_run   <= 1'b1;
                        reached_clear <= 1'b1;
                    end

                    // Code 0 keeps vpgm low while a stuck comparator is looked for
                    PRECHECK: begin
                        if (released) reached_clear <= 1'b0;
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

                    // Code-15 recharge to the trial trip ahead of every trial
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

                    // reached_sync lags the latch by two edges, so only a
                    // crossing in the first LOOK_CYCLES - 2 cycles is counted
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

                    // Back to the 7.0 V tap, then a code-15 recharge to it
                    LOCK_RECHARGE: begin
                        if (trial) begin
                            trial <= 1'b0;
                            count <= '0;
                        end else begin
                            if (released) reached_clear <= 1'b0;
                            if (settled && reached_sync) begin
                                state <= LOCK;
                                code  <= result;
                                count <= '0;
                            end else if (timed_out) begin
                                state <= FAILED;
                            end
                        end
                    end

                    // A verify request that is already high goes straight to
                    // the verify entry, so ready never rises at 7.0 V for it
                    LOCK: begin
                        if (count >= 6'(LOCK_CYCLES - 1)) begin
                            replica_run <= 1'b0;
                            count       <= '0;
                            if (verify_sync) begin
                                state         <= VERIFY_DISCHARGE;
                                reached_clear <= 1'b1;
                            end else begin
                                state     <= DONE;
                                ready_run <= 1'b1;
                            end
                        end
                    end

                    // Regulating at 7.0 V with the locked code, the latch
                    // re-armed after every crossing
                    DONE: begin
                        if (released) reached_clear <= 1'b0;
                        if (verify_sync) begin
                            state         <= VERIFY_DISCHARGE;
                            ready_run     <= 1'b0;
                            reached_clear <= 1'b1;
                        end else if (zap_rise) begin
                            state         <= PULSE_PEAK;
                            ready_run     <= 1'b0;
                            reached_clear <= 1'b1;
                            fire_cycles   <= width_used;
                        end else if (settled && reached_sync) begin
                            reached_clear <= 1'b1;
                            count         <= '0;
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    // -----------------------------------------------------------------
                    // Verify level
                    // -----------------------------------------------------------------

                    // The discharge switch empties vpgm, so the 5.0 V tap is
                    // then reached from below
                    VERIFY_DISCHARGE: begin
                        if (pump_run) begin
                            pump_run <= 1'b0;
                            count    <= '0;
                        end else if (count >= 6'(DISCHARGE_CYCLES - 1)) begin
                            state    <= VERIFY_ENTRY;
                            level    <= LEVEL_VERIFY;
                            pump_run <= 1'b1;
                            count    <= '0;
                        end
                    end

                    VERIFY_ENTRY: begin
                        if (released) reached_clear <= 1'b0;
                        if (settled && reached_sync) begin
                            if (verify_sync) begin
                                state     <= VERIFY_DONE;
                                ready_run <= 1'b1;
                                count     <= '0;
                            end else begin
                                state         <= RETURN;
                                reached_clear <= 1'b1;
                            end
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    // Regulating at 5.0 V, the latch re-armed as in DONE
                    VERIFY_DONE: begin
                        if (released) reached_clear <= 1'b0;
                        if (!verify_sync) begin
                            state         <= RETURN;
                            ready_run     <= 1'b0;
                            reached_clear <= 1'b1;
                        end else if (settled && reached_sync) begin
                            reached_clear <= 1'b1;
                            count         <= '0;
                        end else if (timed_out) begin
                            state <= FAILED;
                        end
                    end

                    // -----------------------------------------------------------------
                    // Return to 7.0 V, from verify or from the plateau
                    // -----------------------------------------------------------------

                    // Up to the 7.0 V tap with the pump running. The pulse
                    // arrives with the tap already at 7.0 V.
                    RETURN: begin
                        if (level != LEVEL_REGULATE) begin
                            level <= LEVEL_REGULATE;
                            count <= '0;
                        end else begin
                            if (released) reached_clear <= 1'b0;
                            if (settled && reached_sync) begin
                                if (verify_sync) begin
                                    state         <= VERIFY_DISCHARGE;
                                    reached_clear <= 1'b1;
                                end else begin
                                    state     <= DONE;
                                    ready_run <= 1'b1;
                                    count     <= '0;
                                end
                            end else if (timed_out) begin
                                state <= FAILED;
                            end
                        end
                    end

                    // -----------------------------------------------------------------
                    // Shaped pulse
                    // -----------------------------------------------------------------

                    // The peak is charged with no fuse current, ready being low
                    PULSE_PEAK: begin
                        if (level != LEVEL_PEAK) begin
                            level <= LEVEL_PEAK;
                            count <= '0;
                        end else begin
                            if (released) reached_clear <= 1'b0;
                            if (settled && reached_sync) begin
                                state         <= PULSE_FIRE;
                                reached_clear <= 1'b1;
                            end else if (timed_out) begin
                                state <= FAILED;
                            end
                        end
                    end

                    // The latch stays clear through the plateau, which the
                    // loop holds on above alone
                    PULSE_FIRE: begin
                        if (!fire_run) begin
                            level    <= LEVEL_PLATEAU;
                            fire_run <= 1'b1;
                            count    <= '0;
                        end else if (count >= 6'(fire_cycles) - 6'd1) begin
                            state    <= RETURN;
                            level    <= LEVEL_REGULATE;
                            fire_run <= 1'b0;
                            count    <= '0;
                        end
                    end

                    FAILED: begin
                        code          <= '0;
                        level         <= LEVEL_REGULATE;
                        trial         <= 1'b0;
                        fire_run      <= 1'b0;
                        pump_run      <= 1'b0;
                        replica_run   <= 1'b0;
                        reached_clear <= 1'b1;
                        ready_run     <= 1'b0;
                        cal_error     <= 1'b1;
                    end

                    default: state <= FAILED;

                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs gated by the enable pin and the synchronised enable
    // -------------------------------------------------------------------------
    // The pump, the replica, the fuse and ready all stop when enable falls,
    // even with the bench clock stopped. The pin clears enable_sync at once,
    // and enable_sync rises again only at the second edge after the pin has
    // returned, one edge after the sequencer has been sent to IDLE, so an
    // enable that falls and returns between two edges, or with the clock
    // stopped, does not bring the outputs back.

    wire enabled = enable & enable_sync;

    assign pump_en    = pump_run & enabled;
    assign replica_en = replica_run & enabled;
    assign fire       = fire_run & enabled;
    assign ready      = ready_run & enabled;

endmodule
