// =============================================================================
// mikap_cal_cosim.sv : mikap_cal with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps each bus MSB first onto the node lists of the deck.
module mikap_cal_cosim (
    input  logic [3:0] in_bus,   // clk rst_n enable reached
    output logic [8:0] out_bus   // code[3:0] pump_en replica_en reached_clear ready cal_error
);

    logic [3:0] code;
    logic       pump_en, replica_en, reached_clear, ready, cal_error;

    mikap_cal calibration (
        .clk          (in_bus[3]),
        .rst_n        (in_bus[2]),
        .enable       (in_bus[1]),
        .reached      (in_bus[0]),
        .code         (code),
        .pump_en      (pump_en),
        .replica_en   (replica_en),
        .reached_clear(reached_clear),
        .ready        (ready),
        .cal_error    (cal_error)
    );

    assign out_bus = {code, pump_en, replica_en, reached_clear, ready, cal_error};

endmodule
