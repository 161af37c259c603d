// glimmet_sc7t__conb_1: Constant outputs: HI = 1, LO = 0.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__CONB_1_V
`define GLIMMET_SC7T__CONB_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__conb_1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    HI,
    LO
);

    // Module ports
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
`endif

`ifdef USE_POWER_PINS
    assign HI = (VPWR === 1'b1) ? 1'b1 : 1'bx;
    assign LO = (VGND === 1'b0) ? 1'b0 : 1'bx;
`else
    //       Name       Output
    pullup   pullup0   (HI);
    pulldown pulldown0 (LO);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif  // GLIMMET_SC7T__CONB_1_V
