// Ports of the two-channel diecal_ctrl gathered into one input and one output vector for XSPICE d_cosim
`timescale 1ns/10ps

module diecal_ctrl_dual_cosim (inputs, outputs);
    input  [16:0] inputs;
    output [40:0] outputs;

    diecal_ctrl_dual logic_core (
        .CLK          (inputs[16]),
        .EN           (inputs[15]),
        .BIAS_OK      (inputs[14]),
        .LVL          (inputs[13:6]),
        .RETRIM       (inputs[5]),
        .RETRIM_PERIOD(inputs[4:3]),
        .CMP          (inputs[2:1]),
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
