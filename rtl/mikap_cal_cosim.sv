// =============================================================================
// mikap_cal_cosim.sv : mikap_cal with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps each bus MSB first onto the node lists of the deck, so the
// deck lists the input nodes as
//   clk rst_n enable reached verify zap width4 width3 width2 width1 width0
// and the output nodes as
//   code3 code2 code1 code0 level1 level0 trial pump_en replica_en
//   reached_clear fire ready cal_error
module mikap_cal_cosim (
    input  logic [10:0] in_bus,
    output logic [12:0] out_bus
);

    logic [3:0] code;
    logic [1:0] level;
    logic       trial, pump_en, replica_en, reached_clear, fire, ready, cal_error;

    mikap_cal calibration (
        .clk          (in_bus[10]),
        .rst_n        (in_bus[9]),
        .enable       (in_bus[8]),
        .reached      (in_bus[7]),
        .verify       (in_bus[6]),
        .zap          (in_bus[5]),
        .width        (in_bus[4:0]),
        .code         (code),
        .level        (level),
        .trial        (trial),
        .pump_en      (pump_en),
        .replica_en   (replica_en),
        .reached_clear(reached_clear),
        .fire         (fire),
        .ready        (ready),
        .cal_error    (cal_error)
    );

    assign out_bus = {code, level, trial, pump_en, replica_en, reached_clear, fire, ready, cal_error};

endmodule
