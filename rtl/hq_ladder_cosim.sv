// hq_ladder behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module hq_ladder_cosim (
    input  logic [4:0] inputs,  // level[1:0], tx_en, rst_n, clk
    output logic [7:0] outputs  // ready, unit_1_low, unit_en[3:0], branch_b_en, bias_en
);

    hq_ladder controller (
        .clk         (inputs[0]),
        .rst_n       (inputs[1]),
        .tx_en       (inputs[2]),
        .level       (inputs[4:3]),
        .bias_en     (outputs[0]),
        .branch_b_en (outputs[1]),
        .unit_en     (outputs[5:2]),
        .unit_1_low  (outputs[6]),
        .ready       (outputs[7])
    );

endmodule
