// Flat ports of kt_digital for the ngspice d_cosim bridge.
`timescale 1ns / 1ps

// The bridge maps its vector elements, first to last, onto each port from the
// leftmost bit, so both ports count upwards to keep element k on bit k.
module kt_cosim (
    input  logic [0:19] inputs,    // clk en bias_ok comp[0:6] offset[0:9]
    output logic [0:20] outputs    // code[0:13] ready run rst pre vz fl chop
);

    logic [6:0]  comp;
    logic [9:0]  offset;
    logic [13:0] code;

    for (genvar k = 0; k < 7; k++)
        assign comp[k] = inputs[3 + k];

    for (genvar k = 0; k < 10; k++)
        assign offset[k] = inputs[10 + k];

    for (genvar k = 0; k < 14; k++)
        assign outputs[k] = code[k];

    kt_digital digital (
        .clk     (inputs[0]),
        .en      (inputs[1]),
        .bias_ok (inputs[2]),
        .comp    (comp),
        .offset  (offset),
        .code    (code),
        .ready   (outputs[14]),
        .run     (outputs[15]),
        .rst     (outputs[16]),
        .pre     (outputs[17]),
        .vz      (outputs[18]),
        .fl      (outputs[19]),
        .chop    (outputs[20])
    );

endmodule
