// glimmet_sc7t__fill_2: Fill cell, 2 site(s).
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__FILL_2_V
`define GLIMMET_SC7T__FILL_2_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__fill_2 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);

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
    // No contents.
endmodule
`endcelldefine

`default_nettype wire
`endif  // GLIMMET_SC7T__FILL_2_V
