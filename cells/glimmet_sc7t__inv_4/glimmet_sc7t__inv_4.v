// glimmet_sc7t__inv_4: Inverter, drive 4.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__INV_4_V
`define GLIMMET_SC7T__INV_4_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__inv_4 (
    A,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Y
);

    // Module ports
    output Y;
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
    wire not0_out_Y;

    //  Name   Output         Other arguments
    not not0 (not0_out_Y, A);
`ifdef USE_POWER_PINS
    // output is X unless VPWR is 1 and VGND is 0 (the kit's pwrgood idea, without its UDP)
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? not0_out_Y : 1'bx;
`else
    buf  obuf0 (Y, not0_out_Y);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif  // GLIMMET_SC7T__INV_4_V
