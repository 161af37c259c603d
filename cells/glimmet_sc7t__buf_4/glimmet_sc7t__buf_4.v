// glimmet_sc7t__buf_4: Buffer, drive 4.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__BUF_4_V
`define GLIMMET_SC7T__BUF_4_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__buf_4 (
    A,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    X
);

    // Module ports
    output X;
    input  A;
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

    // Local signals
    wire buf0_out_X;

    //  Name   Output         Other arguments
    buf buf0 (buf0_out_X, A);
`ifdef USE_POWER_PINS
    // output is X unless VPWR is 1 and VGND is 0 (the kit's pwrgood idea, without its UDP)
    assign X = (VPWR === 1'b1 && VGND === 1'b0) ? buf0_out_X : 1'bx;
`else
    buf  obuf0 (X, buf0_out_X);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif  // GLIMMET_SC7T__BUF_4_V
