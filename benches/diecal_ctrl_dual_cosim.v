// Ports of the two-channel diecal_ctrl gathered into one input and one output vector for XSPICE d_cosim
`timescale 1ns/10ps

module diecal_ctrl_dual_cosim (inputs, outputs);
    input  [15:0] inputs;
    output [40:0] outputs;

    diecal_ctrl_dual logic_core (
        .CLK          (inputs[15]),
        .EN           (inputs[14]),
        .BIAS_OK      (inputs[13]),
        .LVL          (inputs[12:5]),
        .RETRIM       (inputs[4]),
        .RETRIM_PERIOD(inputs[3:2]),
        .CMP          (inputs[1:0]),
        .TRIM         (outputs[40:27]),
        .SEARCH       (outputs[26]),
        .TH_EN        (outputs[25]),
        .DONE         (outputs[24]),
        .ALARM        (outputs[23:22]),
        .CMP_CLK      (outputs[21]),
        .SER          (outputs[20:19]),
        .REF          (outputs[18:11]),
        .ATT          (outputs[10:3]),
        .OFF          (outputs[2:1]),
        .BIAS_EN      (outputs[0])
    );
endmodule
