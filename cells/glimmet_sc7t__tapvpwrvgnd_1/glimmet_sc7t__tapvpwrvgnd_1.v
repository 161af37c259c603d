// glimmet_sc7t__tapvpwrvgnd_1: Well tap cell (VPWR, VGND).
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__TAPVPWRVGND_1_V
`define GLIMMET_SC7T__TAPVPWRVGND_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__tapvpwrvgnd_1 (
`ifdef USE_POWER_PINS
    VGND,
    VPWR
`endif
);

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
    // No contents (well taps: n-well to VPWR, substrate to VGND).
endmodule
`endcelldefine

`default_nettype wire
`endif  // GLIMMET_SC7T__TAPVPWRVGND_1_V
