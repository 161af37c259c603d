// glimmet_sc7t__dfxtp_quatroc2mos_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_quatroc2mos_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_quatroc2mos_1 (
    CLK,
    D,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);

    output Q;
    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    reg q_reg;

    always @(posedge CLK)
        q_reg <= D;

    assign Q = q_reg;

endmodule

`default_nettype wire
