// glimmet_sc7t: functional Verilog models of all cells (collected from cells/*/*.v by char/mkverilog.sh; do not edit)

// ---- cells/glimmet_sc7t__buf_1/glimmet_sc7t__buf_1.v
// glimmet_sc7t__buf_1: Buffer, drive 1.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__BUF_1_V
`define GLIMMET_SC7T__BUF_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__buf_1 (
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
`endif  // GLIMMET_SC7T__BUF_1_V

// ---- cells/glimmet_sc7t__buf_2/glimmet_sc7t__buf_2.v
// glimmet_sc7t__buf_2: Buffer, drive 2.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__BUF_2_V
`define GLIMMET_SC7T__BUF_2_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__buf_2 (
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
`endif  // GLIMMET_SC7T__BUF_2_V

// ---- cells/glimmet_sc7t__buf_4/glimmet_sc7t__buf_4.v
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

// ---- cells/glimmet_sc7t__conb_1/glimmet_sc7t__conb_1.v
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

// ---- cells/glimmet_sc7t__decap_4/glimmet_sc7t__decap_4.v
// glimmet_sc7t__decap_4: Decoupling capacitor, 4 sites.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__DECAP_4_V
`define GLIMMET_SC7T__DECAP_4_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__decap_4 (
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
`endif  // GLIMMET_SC7T__DECAP_4_V

// ---- cells/glimmet_sc7t__decap_8/glimmet_sc7t__decap_8.v
// glimmet_sc7t__decap_8: Decoupling capacitor, 8 sites.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__DECAP_8_V
`define GLIMMET_SC7T__DECAP_8_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__decap_8 (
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
`endif  // GLIMMET_SC7T__DECAP_8_V

// ---- cells/glimmet_sc7t__dfxtp_c2mos_1/glimmet_sc7t__dfxtp_c2mos_1.v
// glimmet_sc7t__dfxtp_c2mos_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_c2mos_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_c2mos_1 (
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

// ---- cells/glimmet_sc7t__dfxtp_dicec2mos_1/glimmet_sc7t__dfxtp_dicec2mos_1.v
// glimmet_sc7t__dfxtp_dicec2mos_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_dicec2mos_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_dicec2mos_1 (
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

// ---- cells/glimmet_sc7t__dfxtp_dicehazucha_1/glimmet_sc7t__dfxtp_dicehazucha_1.v
// glimmet_sc7t__dfxtp_dicehazucha_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_dicehazucha_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_dicehazucha_1 (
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

// ---- cells/glimmet_sc7t__dfxtp_pdffse_1/glimmet_sc7t__dfxtp_pdffse_1.v
// glimmet_sc7t__dfxtp_pdffse_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_pdffse_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_pdffse_1 (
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

// ---- cells/glimmet_sc7t__dfxtp_quatroc2mos_1/glimmet_sc7t__dfxtp_quatroc2mos_1.v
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

// ---- cells/glimmet_sc7t__dfxtp_quatrohazucha_1/glimmet_sc7t__dfxtp_quatrohazucha_1.v
// glimmet_sc7t__dfxtp_quatrohazucha_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_quatrohazucha_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_quatrohazucha_1 (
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

// ---- cells/glimmet_sc7t__dfxtp_satgse_1/glimmet_sc7t__dfxtp_satgse_1.v
// glimmet_sc7t__dfxtp_satgse_1 -- functional model: positive-edge D flip-flop, Q <= D on the rising edge of CLK.
// Transistor-level schematic: glimmet_sc7t__dfxtp_satgse_1.spice (hand-written). The hardening (DICE/Quatro) is not modelled.
`timescale 1ns / 1ps
`default_nettype none

module glimmet_sc7t__dfxtp_satgse_1 (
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

// ---- cells/glimmet_sc7t__fill_1/glimmet_sc7t__fill_1.v
// glimmet_sc7t__fill_1: Fill cell, 1 site(s).
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__FILL_1_V
`define GLIMMET_SC7T__FILL_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__fill_1 (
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
`endif  // GLIMMET_SC7T__FILL_1_V

// ---- cells/glimmet_sc7t__fill_2/glimmet_sc7t__fill_2.v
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

// ---- cells/glimmet_sc7t__fill_4/glimmet_sc7t__fill_4.v
// glimmet_sc7t__fill_4: Fill cell, 4 site(s).
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__FILL_4_V
`define GLIMMET_SC7T__FILL_4_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__fill_4 (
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
`endif  // GLIMMET_SC7T__FILL_4_V

// ---- cells/glimmet_sc7t__fill_8/glimmet_sc7t__fill_8.v
// glimmet_sc7t__fill_8: Fill cell, 8 site(s).
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__FILL_8_V
`define GLIMMET_SC7T__FILL_8_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__fill_8 (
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
`endif  // GLIMMET_SC7T__FILL_8_V

// ---- cells/glimmet_sc7t__inv_1/glimmet_sc7t__inv_1.v
// glimmet_sc7t__inv_1: Inverter, drive 1.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__INV_1_V
`define GLIMMET_SC7T__INV_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__inv_1 (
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
`endif  // GLIMMET_SC7T__INV_1_V

// ---- cells/glimmet_sc7t__inv_2/glimmet_sc7t__inv_2.v
// glimmet_sc7t__inv_2: Inverter, drive 2.
// Verilog functional model (Glimmet glimmet_sc7t). Power pins under USE_POWER_PINS.

`ifndef GLIMMET_SC7T__INV_2_V
`define GLIMMET_SC7T__INV_2_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module glimmet_sc7t__inv_2 (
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
`endif  // GLIMMET_SC7T__INV_2_V

// ---- cells/glimmet_sc7t__inv_4/glimmet_sc7t__inv_4.v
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

// ---- cells/glimmet_sc7t__tapvpwrvgnd_1/glimmet_sc7t__tapvpwrvgnd_1.v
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
