// Ports of diecal_ctrl gathered into one input and one output vector for XSPICE d_cosim
`timescale 1ns/10ps

module diecal_ctrl_cosim (inputs, outputs);
    input  [7:0]  inputs;
    output [22:0] outputs;

    diecal_ctrl logic_core (
        .CLK    (inputs[7]),
        .EN     (inputs[6]),
        .BIAS_OK(inputs[5]),
        .LVL    (inputs[4:1]),
        .CMP    (inputs[0]),
        .TRIM   (outputs[22:16]),
        .SEARCH (outputs[15]),
        .TH_EN  (outputs[14]),
        .DONE   (outputs[13]),
        .ALARM  (outputs[12]),
        .CMP_CLK(outputs[11]),
        .SER    (outputs[10]),
        .REF    (outputs[9:6]),
        .ATT    (outputs[5:2]),
        .OFF    (outputs[1]),
        .BIAS_EN(outputs[0])
    );
endmodule
