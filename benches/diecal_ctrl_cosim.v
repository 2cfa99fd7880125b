// Ports of diecal_ctrl gathered into one input and one output vector for XSPICE d_cosim
`timescale 1ns/10ps

module diecal_ctrl_cosim (inputs, outputs);
    input  [10:0] inputs;
    output [22:0] outputs;

    diecal_ctrl logic_core (
        .CLK          (inputs[10]),
        .EN           (inputs[9]),
        .BIAS_OK      (inputs[8]),
        .LVL          (inputs[7:4]),
        .RETRIM       (inputs[3]),
        .RETRIM_PERIOD(inputs[2:1]),
        .CMP          (inputs[0]),
        .TRIM         (outputs[22:16]),
        .SEARCH       (outputs[15]),
        .TH_EN        (outputs[14]),
        .DONE         (outputs[13]),
        .ALARM        (outputs[12]),
        .CMP_CLK      (outputs[11]),
        .SER          (outputs[10]),
        .REF          (outputs[9:6]),
        .ATT          (outputs[5:2]),
        .OFF          (outputs[1]),
        .BIAS_EN      (outputs[0])
    );
endmodule
