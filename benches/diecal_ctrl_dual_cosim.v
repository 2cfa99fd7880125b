// Ports of the two-channel diecal_ctrl gathered into vectors for XSPICE d_cosim
// Icarus's shim keeps one 32-bit word for each port, so the 41 outputs take two ports: the trim
// words first, then the other lines. d_cosim lists the ports' bits in this order.
`timescale 1ns/10ps

module diecal_ctrl_dual_cosim (inputs, trim, lines);
    input  [15:0] inputs;
    output [13:0] trim;
    output [26:0] lines;

    diecal_ctrl_dual logic_core (
        .CLK          (inputs[15]),
        .EN           (inputs[14]),
        .BIAS_OK      (inputs[13]),
        .LVL          (inputs[12:5]),
        .RETRIM       (inputs[4]),
        .RETRIM_PERIOD(inputs[3:2]),
        .CMP          (inputs[1:0]),
        .TRIM         (trim),
        .SEARCH       (lines[26]),
        .TH_EN        (lines[25]),
        .DONE         (lines[24]),
        .ALARM        (lines[23:22]),
        .CMP_CLK      (lines[21]),
        .SER          (lines[20:19]),
        .REF          (lines[18:11]),
        .ATT          (lines[10:3]),
        .OFF          (lines[2:1]),
        .BIAS_EN      (lines[0])
    );
endmodule
