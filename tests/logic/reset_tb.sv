// =============================================================================
// reset_tb.sv : Icarus reset test of mikap_cal
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic       reached;
    logic       verify;
    logic       zap;
    logic [4:0] width;
    logic [3:0] code;
    logic [1:0] level;
    logic       trial, pump_en, replica_en, reached_clear, fire, ready, cal_error;

    int unknown_outputs = 0;
    int wrong_values    = 0;
    int checks          = 0;

    mikap_cal dut (.*);

    always #50 clk = ~clk;

    // Any X or Z bit counts once per output per check
    task automatic check_outputs(input string when);
        logic [12:0] outputs;
        outputs = {code, level, trial, pump_en, replica_en, reached_clear, fire, ready, cal_error};
        checks++;
        for (int i = 0; i < 13; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", i, when);
            end
        end
        if (outputs !== 13'b0000_00_0_0_0_1_0_0_0) begin
            wrong_values++;
            $display("outputs %b differ from the reset values %s", outputs, when);
        end
    endtask

    initial begin
        // Inputs unknown while reset is asserted
        rst_n   = 1'b0;
        enable  = 1'bx;
        reached = 1'bx;
        verify  = 1'bx;
        zap     = 1'bx;
        width   = 5'bx;
        #1   check_outputs("at reset");
        #300 check_outputs("after three clocks in reset");

        // Reset released with enable low
        enable  = 1'b0;
        reached = 1'b1;
        verify  = 1'b0;
        zap     = 1'b0;
        width   = 5'd20;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_outputs("after release with enable low");

        // Reset asserted in the middle of a calibration
        enable = 1'b1;
        repeat (6) @(negedge clk);
        rst_n = 1'b0;
        #1 check_outputs("after reset during calibration");

        $display("checks = %0d", checks);
        $display("reset_value_errors = %0d", wrong_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
