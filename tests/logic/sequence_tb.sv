// =============================================================================
// sequence_tb.sv : mikap_cal against a behavioural pump and latch
// =============================================================================

`timescale 1ns / 1ps

module sequence_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       reached;
    logic       verify = 1'b0;
    logic       zap = 1'b0;
    logic [4:0] width = 5'd20;
    logic [3:0] code;
    logic [1:0] level;
    logic       trial, pump_en, replica_en, reached_clear, fire, ready, cal_error;

    mikap_cal dut (.*);

    logic clock_running = 1'b1;

    always #50 if (clock_running) clk = ~clk;

    // -------------------------------------------------------------------------
    // Behavioural macro
    // -------------------------------------------------------------------------
    // Pump current follows (f C / N)(V_oc - vpgm) with f rising by a fixed ratio
    // a code. The comparator sees vpgm 20 ns late, so code 15 overshoots. Its
    // trips scale with the divider tap, 66 of 385 units for 7.0 V.

    localparam real CAP_STAGE = 4e-12;
    localparam real CAP_LOAD  = 50e-12;
    localparam real VOC       = 11.0;
    localparam real TRIP_HIGH = 7.0;
    localparam real TRIP_LOW  = 6.98;
    localparam real I_REPLICA = 125e-6;
    localparam real I_FUSE    = 100e-6;
    localparam real I_DIVIDER = 12e-6;

    real    vpgm = 0.0;
    real    delayed [0:19];
    real    f_code0, f_ratio, i_pump, i_load;
    logic   above = 1'b0;
    logic   stuck_high = 1'b0;
    logic   latch = 1'b1;
    integer slot = 0;

    assign reached = latch;

    function automatic real tap_scale();
        if (trial)               return 66.0 / 65.0;
        else if (level == 2'b01) return 66.0 / 92.0;
        else if (level == 2'b10) return 66.0 / 56.0;
        else if (level == 2'b11) return 66.0 / 68.0;
        else                     return 1.0;
    endfunction

    always #1 begin
        i_pump = (pump_en && !above) ? f_code0 * (f_ratio ** code) * CAP_STAGE * (VOC - vpgm) / 4.0 : 0.0;
        if (i_pump < 0.0) i_pump = 0.0;
        i_load = I_DIVIDER + (replica_en ? I_REPLICA : 0.0) + (ready ? I_FUSE : 0.0);
        if (!pump_en) i_load = i_load + vpgm / 20e3;
        vpgm = vpgm + (i_pump - i_load) / CAP_LOAD * 1e-9;
        if (vpgm < 0.0) vpgm = 0.0;
        delayed[slot] = vpgm;
        slot = (slot + 1) % 20;
        if (stuck_high || delayed[slot] > TRIP_HIGH * tap_scale()) above = 1'b1;
        else if (delayed[slot] < TRIP_LOW * tap_scale()) above = 1'b0;
        if (reached_clear) latch = 1'b0;
        else if (above) latch = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Lowest code whose current at the lower trip point carries replica and divider
    function automatic int lowest_holding(input real f0, input real ratio);
        for (int c = 0; c < 16; c++)
            if (f0 * (ratio ** c) * CAP_STAGE * (VOC - TRIP_LOW) / 4.0 > I_REPLICA + I_DIVIDER)
                return c;
        return 16;
    endfunction

    task automatic calibrate(input real f0, input real ratio, input bit error_expected, input string name,
                             input int offset = -1, input bit stop_clock = 1'b0);
        int    lowest;
        real   t_start, t_done, v_after;
        string label;
        label   = name;
        if (offset >= 0) label = $sformatf("%s: %0d ns", name, offset);
        f_code0 = f0;
        f_ratio = ratio;
        lowest  = lowest_holding(f0, ratio);

        // Enable rises offset ns after a rising clock edge, by default at the falling edge
        @(posedge clk);
        #((offset < 0) ? 50 : offset) enable = 1'b1;
        t_start = $realtime;
        fork
            wait (ready || cal_error);
            #40000;
        join_any
        disable fork;
        t_done = $realtime;
        #3000 v_after = vpgm;
        $display("%s: ready %0d, cal_error %0d, code %0d (lowest holding %0d), %0.2f us, vpgm %0.3f V",
                 label, ready, cal_error, code, lowest, (t_done - t_start) / 1000.0, v_after);
        if (error_expected) begin
            check(cal_error && !ready && !pump_en, {label, ": cal_error raised and pump_en low"});
        end else begin
            check(ready && !cal_error, {label, ": ready raised"});
            check(code >= lowest && code <= lowest + 1, {label, ": locked code is the lowest holding or the next"});
            check(v_after > 6.9, {label, ": vpgm held with the fuse load"});
            check(!replica_en, {label, ": replica off after ready"});
            check((t_done - t_start) < 15000.0, {label, ": ready within 15 us"});
        end

        // Disable, with the clock stopped in its low phase or left running
        if (stop_clock) begin
            @(negedge clk) clock_running = 1'b0;
            #20 enable = 1'b0;
            #5 check(!pump_en && !replica_en, {label, ": pump_en and replica_en low 5 ns after enable falls"});
            #10000 check(!pump_en && !replica_en, {label, ": pump_en and replica_en still low 10 us later"});
            clock_running = 1'b1;
            #50;
        end else begin
            @(negedge clk) enable = 1'b0;
        end
        @(negedge clk);
        check(!pump_en && !replica_en && !ready && !cal_error && reached_clear && code == 4'd0
              && level == 2'b00 && !trial && !fire,
               {label, ": outputs at reset values one cycle after enable falls"});
        #3000;
    endtask

    initial begin
        #250 rst_n = 1'b1;
        #200;

        // The latch powers up set, and each case is a new enable
        calibrate(12e6, 1.13, 1'b0, "nominal part");
        calibrate(12e6, 1.13, 1'b0, "second enable");
        calibrate(20e6, 1.13, 1'b0, "fast part");
        calibrate(8e6, 1.13, 1'b0, "slow part");
        calibrate(30e6, 1.13, 1'b0, "very fast part");
        calibrate(3e6, 1.10, 1'b1, "pump too weak");

        // A comparator stuck high must not calibrate
        stuck_high = 1'b1;
        calibrate(12e6, 1.13, 1'b1, "comparator stuck high");
        stuck_high = 1'b0;

        // Enable anywhere in the clock period, including on the edge itself
        for (int offset = 0; offset < 100; offset += 10)
            calibrate(12e6, 1.13, 1'b0, "enable offsets", offset);

        // The pump and the replica must stop with no clock edge at all
        calibrate(12e6, 1.13, 1'b0, "clock stopped", -1, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
