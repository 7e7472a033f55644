// tos.v: behavioural models of the tolerant-sizer cells (sky130_fd_sc_hd rows).
// Written by tolerant_sizer.views.verilog from cells/<cell>/cell.yaml and
// tos__tt_025C_1v80.lib: path delays at input slew index 2 and load index 3 of
// each cell's tables (rise, fall); setup/hold at the middle of the vio_3_3_1 tables.
// `define USE_POWER_PINS for VPWR/VGND/VPB/VNB ports; `define FUNCTIONAL for no specify.
// C-elements and latches are tables computed from the cell's logic model (x-exact),
// evaluated after #0 so that inputs switching together are seen together.
`ifndef TOS_CEL2I_1_V
`define TOS_CEL2I_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_cel2i_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    reg st_Y = 1'bx;
    wire Y_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    // Y: !A while ((A&B)|(!A&!B))
    always @(A or B) begin
        #0;
        case ({A, B, st_Y})
            3'b000: st_Y = 1'b1;
            3'b00x: st_Y = 1'b1;
            3'b01x: st_Y = 1'bx;
            3'b0x0: st_Y = 1'bx;
            3'b0xx: st_Y = 1'bx;
            3'b10x: st_Y = 1'bx;
            3'b111: st_Y = 1'b0;
            3'b11x: st_Y = 1'b0;
            3'b1x1: st_Y = 1'bx;
            3'b1xx: st_Y = 1'bx;
            3'bx00: st_Y = 1'bx;
            3'bx0x: st_Y = 1'bx;
            3'bx11: st_Y = 1'bx;
            3'bx1x: st_Y = 1'bx;
            3'bxx0: st_Y = 1'bx;
            3'bxx1: st_Y = 1'bx;
            3'bxxx: st_Y = 1'bx;
            default: ;
        endcase
    end
    assign Y_int = st_Y;
    assign Y = pwrgood ? Y_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        (A -=> Y) = (0.5587, 0.3458);
        (B -=> Y) = (0.5475, 0.3476);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_CEL2I_1_V

`ifndef TOS_CEL2I_2_V
`define TOS_CEL2I_2_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_cel2i_2 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    reg st_Y = 1'bx;
    wire Y_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    // Y: !A while ((A&B)|(!A&!B))
    always @(A or B) begin
        #0;
        case ({A, B, st_Y})
            3'b000: st_Y = 1'b1;
            3'b00x: st_Y = 1'b1;
            3'b01x: st_Y = 1'bx;
            3'b0x0: st_Y = 1'bx;
            3'b0xx: st_Y = 1'bx;
            3'b10x: st_Y = 1'bx;
            3'b111: st_Y = 1'b0;
            3'b11x: st_Y = 1'b0;
            3'b1x1: st_Y = 1'bx;
            3'b1xx: st_Y = 1'bx;
            3'bx00: st_Y = 1'bx;
            3'bx0x: st_Y = 1'bx;
            3'bx11: st_Y = 1'bx;
            3'bx1x: st_Y = 1'bx;
            3'bxx0: st_Y = 1'bx;
            3'bxx1: st_Y = 1'bx;
            3'bxxx: st_Y = 1'bx;
            default: ;
        endcase
    end
    assign Y_int = st_Y;
    assign Y = pwrgood ? Y_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        (A -=> Y) = (0.5712, 0.3638);
        (B -=> Y) = (0.5594, 0.3654);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_CEL2I_2_V

`ifndef TOS_LAT2P_1_V
`define TOS_LAT2P_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_lat2p_1 (
    Q, C1, C2, D1, D2
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  C1;
    input  C2;
    input  D1;
    input  D2;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    reg st_IQ = 1'bx;
    wire Q_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    // IQ: D1 while C1; D2 while C2
    always @(C1 or C2 or D1 or D2) begin
        #0;
        case ({C1, C2, D1, D2, st_IQ})
            5'b0000x: st_IQ = 1'bx;
            5'b0001x: st_IQ = 1'bx;
            5'b000xx: st_IQ = 1'bx;
            5'b0010x: st_IQ = 1'bx;
            5'b0011x: st_IQ = 1'bx;
            5'b001xx: st_IQ = 1'bx;
            5'b00x0x: st_IQ = 1'bx;
            5'b00x1x: st_IQ = 1'bx;
            5'b00xxx: st_IQ = 1'bx;
            5'b01001: st_IQ = 1'b0;
            5'b0100x: st_IQ = 1'b0;
            5'b01010: st_IQ = 1'b1;
            5'b0101x: st_IQ = 1'b1;
            5'b010x0: st_IQ = 1'bx;
            5'b010x1: st_IQ = 1'bx;
            5'b010xx: st_IQ = 1'bx;
            5'b01101: st_IQ = 1'b0;
            5'b0110x: st_IQ = 1'b0;
            5'b01110: st_IQ = 1'b1;
            5'b0111x: st_IQ = 1'b1;
            5'b011x0: st_IQ = 1'bx;
            5'b011x1: st_IQ = 1'bx;
            5'b011xx: st_IQ = 1'bx;
            5'b01x01: st_IQ = 1'b0;
            5'b01x0x: st_IQ = 1'b0;
            5'b01x10: st_IQ = 1'b1;
            5'b01x1x: st_IQ = 1'b1;
            5'b01xx0: st_IQ = 1'bx;
            5'b01xx1: st_IQ = 1'bx;
            5'b01xxx: st_IQ = 1'bx;
            5'b0x001: st_IQ = 1'bx;
            5'b0x00x: st_IQ = 1'bx;
            5'b0x010: st_IQ = 1'bx;
            5'b0x01x: st_IQ = 1'bx;
            5'b0x0x0: st_IQ = 1'bx;
            5'b0x0x1: st_IQ = 1'bx;
            5'b0x0xx: st_IQ = 1'bx;
            5'b0x101: st_IQ = 1'bx;
            5'b0x10x: st_IQ = 1'bx;
            5'b0x110: st_IQ = 1'bx;
            5'b0x11x: st_IQ = 1'bx;
            5'b0x1x0: st_IQ = 1'bx;
            5'b0x1x1: st_IQ = 1'bx;
            5'b0x1xx: st_IQ = 1'bx;
            5'b0xx01: st_IQ = 1'bx;
            5'b0xx0x: st_IQ = 1'bx;
            5'b0xx10: st_IQ = 1'bx;
            5'b0xx1x: st_IQ = 1'bx;
            5'b0xxx0: st_IQ = 1'bx;
            5'b0xxx1: st_IQ = 1'bx;
            5'b0xxxx: st_IQ = 1'bx;
            5'b10001: st_IQ = 1'b0;
            5'b1000x: st_IQ = 1'b0;
            5'b10011: st_IQ = 1'b0;
            5'b1001x: st_IQ = 1'b0;
            5'b100x1: st_IQ = 1'b0;
            5'b100xx: st_IQ = 1'b0;
            5'b10100: st_IQ = 1'b1;
            5'b1010x: st_IQ = 1'b1;
            5'b10110: st_IQ = 1'b1;
            5'b1011x: st_IQ = 1'b1;
            5'b101x0: st_IQ = 1'b1;
            5'b101xx: st_IQ = 1'b1;
            5'b10x00: st_IQ = 1'bx;
            5'b10x01: st_IQ = 1'bx;
            5'b10x0x: st_IQ = 1'bx;
            5'b10x10: st_IQ = 1'bx;
            5'b10x11: st_IQ = 1'bx;
            5'b10x1x: st_IQ = 1'bx;
            5'b10xx0: st_IQ = 1'bx;
            5'b10xx1: st_IQ = 1'bx;
            5'b10xxx: st_IQ = 1'bx;
            5'b11001: st_IQ = 1'b0;
            5'b1100x: st_IQ = 1'b0;
            5'b11010: st_IQ = 1'bx;
            5'b11011: st_IQ = 1'bx;
            5'b1101x: st_IQ = 1'bx;
            5'b110x0: st_IQ = 1'bx;
            5'b110x1: st_IQ = 1'bx;
            5'b110xx: st_IQ = 1'bx;
            5'b11100: st_IQ = 1'bx;
            5'b11101: st_IQ = 1'bx;
            5'b1110x: st_IQ = 1'bx;
            5'b11110: st_IQ = 1'b1;
            5'b1111x: st_IQ = 1'b1;
            5'b111x0: st_IQ = 1'bx;
            5'b111x1: st_IQ = 1'bx;
            5'b111xx: st_IQ = 1'bx;
            5'b11x00: st_IQ = 1'bx;
            5'b11x01: st_IQ = 1'bx;
            5'b11x0x: st_IQ = 1'bx;
            5'b11x10: st_IQ = 1'bx;
            5'b11x11: st_IQ = 1'bx;
            5'b11x1x: st_IQ = 1'bx;
            5'b11xx0: st_IQ = 1'bx;
            5'b11xx1: st_IQ = 1'bx;
            5'b11xxx: st_IQ = 1'bx;
            5'b1x001: st_IQ = 1'b0;
            5'b1x00x: st_IQ = 1'b0;
            5'b1x010: st_IQ = 1'bx;
            5'b1x011: st_IQ = 1'bx;
            5'b1x01x: st_IQ = 1'bx;
            5'b1x0x0: st_IQ = 1'bx;
            5'b1x0x1: st_IQ = 1'bx;
            5'b1x0xx: st_IQ = 1'bx;
            5'b1x100: st_IQ = 1'bx;
            5'b1x101: st_IQ = 1'bx;
            5'b1x10x: st_IQ = 1'bx;
            5'b1x110: st_IQ = 1'b1;
            5'b1x11x: st_IQ = 1'b1;
            5'b1x1x0: st_IQ = 1'bx;
            5'b1x1x1: st_IQ = 1'bx;
            5'b1x1xx: st_IQ = 1'bx;
            5'b1xx00: st_IQ = 1'bx;
            5'b1xx01: st_IQ = 1'bx;
            5'b1xx0x: st_IQ = 1'bx;
            5'b1xx10: st_IQ = 1'bx;
            5'b1xx11: st_IQ = 1'bx;
            5'b1xx1x: st_IQ = 1'bx;
            5'b1xxx0: st_IQ = 1'bx;
            5'b1xxx1: st_IQ = 1'bx;
            5'b1xxxx: st_IQ = 1'bx;
            5'bx0001: st_IQ = 1'bx;
            5'bx000x: st_IQ = 1'bx;
            5'bx0011: st_IQ = 1'bx;
            5'bx001x: st_IQ = 1'bx;
            5'bx00x1: st_IQ = 1'bx;
            5'bx00xx: st_IQ = 1'bx;
            5'bx0100: st_IQ = 1'bx;
            5'bx010x: st_IQ = 1'bx;
            5'bx0110: st_IQ = 1'bx;
            5'bx011x: st_IQ = 1'bx;
            5'bx01x0: st_IQ = 1'bx;
            5'bx01xx: st_IQ = 1'bx;
            5'bx0x00: st_IQ = 1'bx;
            5'bx0x01: st_IQ = 1'bx;
            5'bx0x0x: st_IQ = 1'bx;
            5'bx0x10: st_IQ = 1'bx;
            5'bx0x11: st_IQ = 1'bx;
            5'bx0x1x: st_IQ = 1'bx;
            5'bx0xx0: st_IQ = 1'bx;
            5'bx0xx1: st_IQ = 1'bx;
            5'bx0xxx: st_IQ = 1'bx;
            5'bx1001: st_IQ = 1'b0;
            5'bx100x: st_IQ = 1'b0;
            5'bx1010: st_IQ = 1'bx;
            5'bx1011: st_IQ = 1'bx;
            5'bx101x: st_IQ = 1'bx;
            5'bx10x0: st_IQ = 1'bx;
            5'bx10x1: st_IQ = 1'bx;
            5'bx10xx: st_IQ = 1'bx;
            5'bx1100: st_IQ = 1'bx;
            5'bx1101: st_IQ = 1'bx;
            5'bx110x: st_IQ = 1'bx;
            5'bx1110: st_IQ = 1'b1;
            5'bx111x: st_IQ = 1'b1;
            5'bx11x0: st_IQ = 1'bx;
            5'bx11x1: st_IQ = 1'bx;
            5'bx11xx: st_IQ = 1'bx;
            5'bx1x00: st_IQ = 1'bx;
            5'bx1x01: st_IQ = 1'bx;
            5'bx1x0x: st_IQ = 1'bx;
            5'bx1x10: st_IQ = 1'bx;
            5'bx1x11: st_IQ = 1'bx;
            5'bx1x1x: st_IQ = 1'bx;
            5'bx1xx0: st_IQ = 1'bx;
            5'bx1xx1: st_IQ = 1'bx;
            5'bx1xxx: st_IQ = 1'bx;
            5'bxx001: st_IQ = 1'bx;
            5'bxx00x: st_IQ = 1'bx;
            5'bxx010: st_IQ = 1'bx;
            5'bxx011: st_IQ = 1'bx;
            5'bxx01x: st_IQ = 1'bx;
            5'bxx0x0: st_IQ = 1'bx;
            5'bxx0x1: st_IQ = 1'bx;
            5'bxx0xx: st_IQ = 1'bx;
            5'bxx100: st_IQ = 1'bx;
            5'bxx101: st_IQ = 1'bx;
            5'bxx10x: st_IQ = 1'bx;
            5'bxx110: st_IQ = 1'bx;
            5'bxx11x: st_IQ = 1'bx;
            5'bxx1x0: st_IQ = 1'bx;
            5'bxx1x1: st_IQ = 1'bx;
            5'bxx1xx: st_IQ = 1'bx;
            5'bxxx00: st_IQ = 1'bx;
            5'bxxx01: st_IQ = 1'bx;
            5'bxxx0x: st_IQ = 1'bx;
            5'bxxx10: st_IQ = 1'bx;
            5'bxxx11: st_IQ = 1'bx;
            5'bxxx1x: st_IQ = 1'bx;
            5'bxxxx0: st_IQ = 1'bx;
            5'bxxxx1: st_IQ = 1'bx;
            5'bxxxxx: st_IQ = 1'bx;
            default: ;
        endcase
    end
    assign Q_int = st_IQ;
    assign Q = pwrgood ? Q_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        $setup(D1, negedge C1, 0.5102);
        $hold(negedge C1, D1, 0.0000);
        $setup(D2, negedge C2, 0.5345);
        $hold(negedge C2, D2, 0.0000);
        (posedge C1 => (Q : 1'bx)) = (0.3534, 0.2710);
        (posedge C2 => (Q : 1'bx)) = (0.3580, 0.2860);
        (D1 +=> Q) = (0.3059, 0.2562);
        (D2 +=> Q) = (0.3180, 0.2726);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_LAT2P_1_V

`ifndef TOS_MAJ3_1_V
`define TOS_MAJ3_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_maj3_1 (
    X, A, B, C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire X_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X_int = (((A&B)|(A&C))|(B&C));
    assign X = pwrgood ? X_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        (A +=> X) = (0.2203, 0.3089);
        (B +=> X) = (0.2289, 0.3268);
        (C +=> X) = (0.2152, 0.2867);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_MAJ3_1_V

`ifndef TOS_MAJ3_2_V
`define TOS_MAJ3_2_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_maj3_2 (
    X, A, B, C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire X_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X_int = (((A&B)|(A&C))|(B&C));
    assign X = pwrgood ? X_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        (A +=> X) = (0.2331, 0.3656);
        (B +=> X) = (0.2422, 0.3865);
        (C +=> X) = (0.2284, 0.3470);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_MAJ3_2_V

`ifndef TOS_SFF_1_V
`define TOS_SFF_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module tos_sff_1 (
    Q, SO, CAPTURE, CLK, D, SCA, SCB, SI, UPDATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    output SO;
    input  CAPTURE;
    input  CLK;
    input  D;
    input  SCA;
    input  SCB;
    input  SI;
    input  UPDATE;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    reg st_PH2 = 1'bx;
    reg st_PH1 = 1'bx;
    reg st_LA = 1'bx;
    reg st_LB = 1'bx;
    wire Q_int;
    wire SO_int;
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    // PH2: D while !CLK
    always @(CLK or D) begin
        #0;
        case ({CLK, D, st_PH2})
            3'b001: st_PH2 = 1'b0;
            3'b00x: st_PH2 = 1'b0;
            3'b010: st_PH2 = 1'b1;
            3'b01x: st_PH2 = 1'b1;
            3'b0x0: st_PH2 = 1'bx;
            3'b0x1: st_PH2 = 1'bx;
            3'b0xx: st_PH2 = 1'bx;
            3'b10x: st_PH2 = 1'bx;
            3'b11x: st_PH2 = 1'bx;
            3'b1xx: st_PH2 = 1'bx;
            3'bx01: st_PH2 = 1'bx;
            3'bx0x: st_PH2 = 1'bx;
            3'bx10: st_PH2 = 1'bx;
            3'bx1x: st_PH2 = 1'bx;
            3'bxx0: st_PH2 = 1'bx;
            3'bxx1: st_PH2 = 1'bx;
            3'bxxx: st_PH2 = 1'bx;
            default: ;
        endcase
    end
    // PH1: PH2 while CLK; LB while UPDATE
    always @(CLK or UPDATE or st_LB or st_PH2) begin
        #0;
        case ({CLK, UPDATE, st_LB, st_PH2, st_PH1})
            5'b0000x: st_PH1 = 1'bx;
            5'b0001x: st_PH1 = 1'bx;
            5'b000xx: st_PH1 = 1'bx;
            5'b0010x: st_PH1 = 1'bx;
            5'b0011x: st_PH1 = 1'bx;
            5'b001xx: st_PH1 = 1'bx;
            5'b00x0x: st_PH1 = 1'bx;
            5'b00x1x: st_PH1 = 1'bx;
            5'b00xxx: st_PH1 = 1'bx;
            5'b01001: st_PH1 = 1'b0;
            5'b0100x: st_PH1 = 1'b0;
            5'b01011: st_PH1 = 1'b0;
            5'b0101x: st_PH1 = 1'b0;
            5'b010x1: st_PH1 = 1'b0;
            5'b010xx: st_PH1 = 1'b0;
            5'b01100: st_PH1 = 1'b1;
            5'b0110x: st_PH1 = 1'b1;
            5'b01110: st_PH1 = 1'b1;
            5'b0111x: st_PH1 = 1'b1;
            5'b011x0: st_PH1 = 1'b1;
            5'b011xx: st_PH1 = 1'b1;
            5'b01x00: st_PH1 = 1'bx;
            5'b01x01: st_PH1 = 1'bx;
            5'b01x0x: st_PH1 = 1'bx;
            5'b01x10: st_PH1 = 1'bx;
            5'b01x11: st_PH1 = 1'bx;
            5'b01x1x: st_PH1 = 1'bx;
            5'b01xx0: st_PH1 = 1'bx;
            5'b01xx1: st_PH1 = 1'bx;
            5'b01xxx: st_PH1 = 1'bx;
            5'b0x001: st_PH1 = 1'bx;
            5'b0x00x: st_PH1 = 1'bx;
            5'b0x011: st_PH1 = 1'bx;
            5'b0x01x: st_PH1 = 1'bx;
            5'b0x0x1: st_PH1 = 1'bx;
            5'b0x0xx: st_PH1 = 1'bx;
            5'b0x100: st_PH1 = 1'bx;
            5'b0x10x: st_PH1 = 1'bx;
            5'b0x110: st_PH1 = 1'bx;
            5'b0x11x: st_PH1 = 1'bx;
            5'b0x1x0: st_PH1 = 1'bx;
            5'b0x1xx: st_PH1 = 1'bx;
            5'b0xx00: st_PH1 = 1'bx;
            5'b0xx01: st_PH1 = 1'bx;
            5'b0xx0x: st_PH1 = 1'bx;
            5'b0xx10: st_PH1 = 1'bx;
            5'b0xx11: st_PH1 = 1'bx;
            5'b0xx1x: st_PH1 = 1'bx;
            5'b0xxx0: st_PH1 = 1'bx;
            5'b0xxx1: st_PH1 = 1'bx;
            5'b0xxxx: st_PH1 = 1'bx;
            5'b10001: st_PH1 = 1'b0;
            5'b1000x: st_PH1 = 1'b0;
            5'b10010: st_PH1 = 1'b1;
            5'b1001x: st_PH1 = 1'b1;
            5'b100x0: st_PH1 = 1'bx;
            5'b100x1: st_PH1 = 1'bx;
            5'b100xx: st_PH1 = 1'bx;
            5'b10101: st_PH1 = 1'b0;
            5'b1010x: st_PH1 = 1'b0;
            5'b10110: st_PH1 = 1'b1;
            5'b1011x: st_PH1 = 1'b1;
            5'b101x0: st_PH1 = 1'bx;
            5'b101x1: st_PH1 = 1'bx;
            5'b101xx: st_PH1 = 1'bx;
            5'b10x01: st_PH1 = 1'b0;
            5'b10x0x: st_PH1 = 1'b0;
            5'b10x10: st_PH1 = 1'b1;
            5'b10x1x: st_PH1 = 1'b1;
            5'b10xx0: st_PH1 = 1'bx;
            5'b10xx1: st_PH1 = 1'bx;
            5'b10xxx: st_PH1 = 1'bx;
            5'b11001: st_PH1 = 1'b0;
            5'b1100x: st_PH1 = 1'b0;
            5'b11010: st_PH1 = 1'bx;
            5'b11011: st_PH1 = 1'bx;
            5'b1101x: st_PH1 = 1'bx;
            5'b110x0: st_PH1 = 1'bx;
            5'b110x1: st_PH1 = 1'bx;
            5'b110xx: st_PH1 = 1'bx;
            5'b11100: st_PH1 = 1'bx;
            5'b11101: st_PH1 = 1'bx;
            5'b1110x: st_PH1 = 1'bx;
            5'b11110: st_PH1 = 1'b1;
            5'b1111x: st_PH1 = 1'b1;
            5'b111x0: st_PH1 = 1'bx;
            5'b111x1: st_PH1 = 1'bx;
            5'b111xx: st_PH1 = 1'bx;
            5'b11x00: st_PH1 = 1'bx;
            5'b11x01: st_PH1 = 1'bx;
            5'b11x0x: st_PH1 = 1'bx;
            5'b11x10: st_PH1 = 1'bx;
            5'b11x11: st_PH1 = 1'bx;
            5'b11x1x: st_PH1 = 1'bx;
            5'b11xx0: st_PH1 = 1'bx;
            5'b11xx1: st_PH1 = 1'bx;
            5'b11xxx: st_PH1 = 1'bx;
            5'b1x001: st_PH1 = 1'b0;
            5'b1x00x: st_PH1 = 1'b0;
            5'b1x010: st_PH1 = 1'bx;
            5'b1x011: st_PH1 = 1'bx;
            5'b1x01x: st_PH1 = 1'bx;
            5'b1x0x0: st_PH1 = 1'bx;
            5'b1x0x1: st_PH1 = 1'bx;
            5'b1x0xx: st_PH1 = 1'bx;
            5'b1x100: st_PH1 = 1'bx;
            5'b1x101: st_PH1 = 1'bx;
            5'b1x10x: st_PH1 = 1'bx;
            5'b1x110: st_PH1 = 1'b1;
            5'b1x11x: st_PH1 = 1'b1;
            5'b1x1x0: st_PH1 = 1'bx;
            5'b1x1x1: st_PH1 = 1'bx;
            5'b1x1xx: st_PH1 = 1'bx;
            5'b1xx00: st_PH1 = 1'bx;
            5'b1xx01: st_PH1 = 1'bx;
            5'b1xx0x: st_PH1 = 1'bx;
            5'b1xx10: st_PH1 = 1'bx;
            5'b1xx11: st_PH1 = 1'bx;
            5'b1xx1x: st_PH1 = 1'bx;
            5'b1xxx0: st_PH1 = 1'bx;
            5'b1xxx1: st_PH1 = 1'bx;
            5'b1xxxx: st_PH1 = 1'bx;
            5'bx0001: st_PH1 = 1'bx;
            5'bx000x: st_PH1 = 1'bx;
            5'bx0010: st_PH1 = 1'bx;
            5'bx001x: st_PH1 = 1'bx;
            5'bx00x0: st_PH1 = 1'bx;
            5'bx00x1: st_PH1 = 1'bx;
            5'bx00xx: st_PH1 = 1'bx;
            5'bx0101: st_PH1 = 1'bx;
            5'bx010x: st_PH1 = 1'bx;
            5'bx0110: st_PH1 = 1'bx;
            5'bx011x: st_PH1 = 1'bx;
            5'bx01x0: st_PH1 = 1'bx;
            5'bx01x1: st_PH1 = 1'bx;
            5'bx01xx: st_PH1 = 1'bx;
            5'bx0x01: st_PH1 = 1'bx;
            5'bx0x0x: st_PH1 = 1'bx;
            5'bx0x10: st_PH1 = 1'bx;
            5'bx0x1x: st_PH1 = 1'bx;
            5'bx0xx0: st_PH1 = 1'bx;
            5'bx0xx1: st_PH1 = 1'bx;
            5'bx0xxx: st_PH1 = 1'bx;
            5'bx1001: st_PH1 = 1'b0;
            5'bx100x: st_PH1 = 1'b0;
            5'bx1010: st_PH1 = 1'bx;
            5'bx1011: st_PH1 = 1'bx;
            5'bx101x: st_PH1 = 1'bx;
            5'bx10x0: st_PH1 = 1'bx;
            5'bx10x1: st_PH1 = 1'bx;
            5'bx10xx: st_PH1 = 1'bx;
            5'bx1100: st_PH1 = 1'bx;
            5'bx1101: st_PH1 = 1'bx;
            5'bx110x: st_PH1 = 1'bx;
            5'bx1110: st_PH1 = 1'b1;
            5'bx111x: st_PH1 = 1'b1;
            5'bx11x0: st_PH1 = 1'bx;
            5'bx11x1: st_PH1 = 1'bx;
            5'bx11xx: st_PH1 = 1'bx;
            5'bx1x00: st_PH1 = 1'bx;
            5'bx1x01: st_PH1 = 1'bx;
            5'bx1x0x: st_PH1 = 1'bx;
            5'bx1x10: st_PH1 = 1'bx;
            5'bx1x11: st_PH1 = 1'bx;
            5'bx1x1x: st_PH1 = 1'bx;
            5'bx1xx0: st_PH1 = 1'bx;
            5'bx1xx1: st_PH1 = 1'bx;
            5'bx1xxx: st_PH1 = 1'bx;
            5'bxx001: st_PH1 = 1'bx;
            5'bxx00x: st_PH1 = 1'bx;
            5'bxx010: st_PH1 = 1'bx;
            5'bxx011: st_PH1 = 1'bx;
            5'bxx01x: st_PH1 = 1'bx;
            5'bxx0x0: st_PH1 = 1'bx;
            5'bxx0x1: st_PH1 = 1'bx;
            5'bxx0xx: st_PH1 = 1'bx;
            5'bxx100: st_PH1 = 1'bx;
            5'bxx101: st_PH1 = 1'bx;
            5'bxx10x: st_PH1 = 1'bx;
            5'bxx110: st_PH1 = 1'bx;
            5'bxx11x: st_PH1 = 1'bx;
            5'bxx1x0: st_PH1 = 1'bx;
            5'bxx1x1: st_PH1 = 1'bx;
            5'bxx1xx: st_PH1 = 1'bx;
            5'bxxx00: st_PH1 = 1'bx;
            5'bxxx01: st_PH1 = 1'bx;
            5'bxxx0x: st_PH1 = 1'bx;
            5'bxxx10: st_PH1 = 1'bx;
            5'bxxx11: st_PH1 = 1'bx;
            5'bxxx1x: st_PH1 = 1'bx;
            5'bxxxx0: st_PH1 = 1'bx;
            5'bxxxx1: st_PH1 = 1'bx;
            5'bxxxxx: st_PH1 = 1'bx;
            default: ;
        endcase
    end
    // LA: SI while SCA; PH1 while CAPTURE
    always @(CAPTURE or SCA or SI or st_PH1) begin
        #0;
        case ({CAPTURE, SCA, SI, st_PH1, st_LA})
            5'b0000x: st_LA = 1'bx;
            5'b0001x: st_LA = 1'bx;
            5'b000xx: st_LA = 1'bx;
            5'b0010x: st_LA = 1'bx;
            5'b0011x: st_LA = 1'bx;
            5'b001xx: st_LA = 1'bx;
            5'b00x0x: st_LA = 1'bx;
            5'b00x1x: st_LA = 1'bx;
            5'b00xxx: st_LA = 1'bx;
            5'b01001: st_LA = 1'b0;
            5'b0100x: st_LA = 1'b0;
            5'b01011: st_LA = 1'b0;
            5'b0101x: st_LA = 1'b0;
            5'b010x1: st_LA = 1'b0;
            5'b010xx: st_LA = 1'b0;
            5'b01100: st_LA = 1'b1;
            5'b0110x: st_LA = 1'b1;
            5'b01110: st_LA = 1'b1;
            5'b0111x: st_LA = 1'b1;
            5'b011x0: st_LA = 1'b1;
            5'b011xx: st_LA = 1'b1;
            5'b01x00: st_LA = 1'bx;
            5'b01x01: st_LA = 1'bx;
            5'b01x0x: st_LA = 1'bx;
            5'b01x10: st_LA = 1'bx;
            5'b01x11: st_LA = 1'bx;
            5'b01x1x: st_LA = 1'bx;
            5'b01xx0: st_LA = 1'bx;
            5'b01xx1: st_LA = 1'bx;
            5'b01xxx: st_LA = 1'bx;
            5'b0x001: st_LA = 1'bx;
            5'b0x00x: st_LA = 1'bx;
            5'b0x011: st_LA = 1'bx;
            5'b0x01x: st_LA = 1'bx;
            5'b0x0x1: st_LA = 1'bx;
            5'b0x0xx: st_LA = 1'bx;
            5'b0x100: st_LA = 1'bx;
            5'b0x10x: st_LA = 1'bx;
            5'b0x110: st_LA = 1'bx;
            5'b0x11x: st_LA = 1'bx;
            5'b0x1x0: st_LA = 1'bx;
            5'b0x1xx: st_LA = 1'bx;
            5'b0xx00: st_LA = 1'bx;
            5'b0xx01: st_LA = 1'bx;
            5'b0xx0x: st_LA = 1'bx;
            5'b0xx10: st_LA = 1'bx;
            5'b0xx11: st_LA = 1'bx;
            5'b0xx1x: st_LA = 1'bx;
            5'b0xxx0: st_LA = 1'bx;
            5'b0xxx1: st_LA = 1'bx;
            5'b0xxxx: st_LA = 1'bx;
            5'b10001: st_LA = 1'b0;
            5'b1000x: st_LA = 1'b0;
            5'b10010: st_LA = 1'b1;
            5'b1001x: st_LA = 1'b1;
            5'b100x0: st_LA = 1'bx;
            5'b100x1: st_LA = 1'bx;
            5'b100xx: st_LA = 1'bx;
            5'b10101: st_LA = 1'b0;
            5'b1010x: st_LA = 1'b0;
            5'b10110: st_LA = 1'b1;
            5'b1011x: st_LA = 1'b1;
            5'b101x0: st_LA = 1'bx;
            5'b101x1: st_LA = 1'bx;
            5'b101xx: st_LA = 1'bx;
            5'b10x01: st_LA = 1'b0;
            5'b10x0x: st_LA = 1'b0;
            5'b10x10: st_LA = 1'b1;
            5'b10x1x: st_LA = 1'b1;
            5'b10xx0: st_LA = 1'bx;
            5'b10xx1: st_LA = 1'bx;
            5'b10xxx: st_LA = 1'bx;
            5'b11001: st_LA = 1'b0;
            5'b1100x: st_LA = 1'b0;
            5'b11010: st_LA = 1'bx;
            5'b11011: st_LA = 1'bx;
            5'b1101x: st_LA = 1'bx;
            5'b110x0: st_LA = 1'bx;
            5'b110x1: st_LA = 1'bx;
            5'b110xx: st_LA = 1'bx;
            5'b11100: st_LA = 1'bx;
            5'b11101: st_LA = 1'bx;
            5'b1110x: st_LA = 1'bx;
            5'b11110: st_LA = 1'b1;
            5'b1111x: st_LA = 1'b1;
            5'b111x0: st_LA = 1'bx;
            5'b111x1: st_LA = 1'bx;
            5'b111xx: st_LA = 1'bx;
            5'b11x00: st_LA = 1'bx;
            5'b11x01: st_LA = 1'bx;
            5'b11x0x: st_LA = 1'bx;
            5'b11x10: st_LA = 1'bx;
            5'b11x11: st_LA = 1'bx;
            5'b11x1x: st_LA = 1'bx;
            5'b11xx0: st_LA = 1'bx;
            5'b11xx1: st_LA = 1'bx;
            5'b11xxx: st_LA = 1'bx;
            5'b1x001: st_LA = 1'b0;
            5'b1x00x: st_LA = 1'b0;
            5'b1x010: st_LA = 1'bx;
            5'b1x011: st_LA = 1'bx;
            5'b1x01x: st_LA = 1'bx;
            5'b1x0x0: st_LA = 1'bx;
            5'b1x0x1: st_LA = 1'bx;
            5'b1x0xx: st_LA = 1'bx;
            5'b1x100: st_LA = 1'bx;
            5'b1x101: st_LA = 1'bx;
            5'b1x10x: st_LA = 1'bx;
            5'b1x110: st_LA = 1'b1;
            5'b1x11x: st_LA = 1'b1;
            5'b1x1x0: st_LA = 1'bx;
            5'b1x1x1: st_LA = 1'bx;
            5'b1x1xx: st_LA = 1'bx;
            5'b1xx00: st_LA = 1'bx;
            5'b1xx01: st_LA = 1'bx;
            5'b1xx0x: st_LA = 1'bx;
            5'b1xx10: st_LA = 1'bx;
            5'b1xx11: st_LA = 1'bx;
            5'b1xx1x: st_LA = 1'bx;
            5'b1xxx0: st_LA = 1'bx;
            5'b1xxx1: st_LA = 1'bx;
            5'b1xxxx: st_LA = 1'bx;
            5'bx0001: st_LA = 1'bx;
            5'bx000x: st_LA = 1'bx;
            5'bx0010: st_LA = 1'bx;
            5'bx001x: st_LA = 1'bx;
            5'bx00x0: st_LA = 1'bx;
            5'bx00x1: st_LA = 1'bx;
            5'bx00xx: st_LA = 1'bx;
            5'bx0101: st_LA = 1'bx;
            5'bx010x: st_LA = 1'bx;
            5'bx0110: st_LA = 1'bx;
            5'bx011x: st_LA = 1'bx;
            5'bx01x0: st_LA = 1'bx;
            5'bx01x1: st_LA = 1'bx;
            5'bx01xx: st_LA = 1'bx;
            5'bx0x01: st_LA = 1'bx;
            5'bx0x0x: st_LA = 1'bx;
            5'bx0x10: st_LA = 1'bx;
            5'bx0x1x: st_LA = 1'bx;
            5'bx0xx0: st_LA = 1'bx;
            5'bx0xx1: st_LA = 1'bx;
            5'bx0xxx: st_LA = 1'bx;
            5'bx1001: st_LA = 1'b0;
            5'bx100x: st_LA = 1'b0;
            5'bx1010: st_LA = 1'bx;
            5'bx1011: st_LA = 1'bx;
            5'bx101x: st_LA = 1'bx;
            5'bx10x0: st_LA = 1'bx;
            5'bx10x1: st_LA = 1'bx;
            5'bx10xx: st_LA = 1'bx;
            5'bx1100: st_LA = 1'bx;
            5'bx1101: st_LA = 1'bx;
            5'bx110x: st_LA = 1'bx;
            5'bx1110: st_LA = 1'b1;
            5'bx111x: st_LA = 1'b1;
            5'bx11x0: st_LA = 1'bx;
            5'bx11x1: st_LA = 1'bx;
            5'bx11xx: st_LA = 1'bx;
            5'bx1x00: st_LA = 1'bx;
            5'bx1x01: st_LA = 1'bx;
            5'bx1x0x: st_LA = 1'bx;
            5'bx1x10: st_LA = 1'bx;
            5'bx1x11: st_LA = 1'bx;
            5'bx1x1x: st_LA = 1'bx;
            5'bx1xx0: st_LA = 1'bx;
            5'bx1xx1: st_LA = 1'bx;
            5'bx1xxx: st_LA = 1'bx;
            5'bxx001: st_LA = 1'bx;
            5'bxx00x: st_LA = 1'bx;
            5'bxx010: st_LA = 1'bx;
            5'bxx011: st_LA = 1'bx;
            5'bxx01x: st_LA = 1'bx;
            5'bxx0x0: st_LA = 1'bx;
            5'bxx0x1: st_LA = 1'bx;
            5'bxx0xx: st_LA = 1'bx;
            5'bxx100: st_LA = 1'bx;
            5'bxx101: st_LA = 1'bx;
            5'bxx10x: st_LA = 1'bx;
            5'bxx110: st_LA = 1'bx;
            5'bxx11x: st_LA = 1'bx;
            5'bxx1x0: st_LA = 1'bx;
            5'bxx1x1: st_LA = 1'bx;
            5'bxx1xx: st_LA = 1'bx;
            5'bxxx00: st_LA = 1'bx;
            5'bxxx01: st_LA = 1'bx;
            5'bxxx0x: st_LA = 1'bx;
            5'bxxx10: st_LA = 1'bx;
            5'bxxx11: st_LA = 1'bx;
            5'bxxx1x: st_LA = 1'bx;
            5'bxxxx0: st_LA = 1'bx;
            5'bxxxx1: st_LA = 1'bx;
            5'bxxxxx: st_LA = 1'bx;
            default: ;
        endcase
    end
    // LB: LA while SCB
    always @(SCB or st_LA) begin
        #0;
        case ({SCB, st_LA, st_LB})
            3'b00x: st_LB = 1'bx;
            3'b01x: st_LB = 1'bx;
            3'b0xx: st_LB = 1'bx;
            3'b101: st_LB = 1'b0;
            3'b10x: st_LB = 1'b0;
            3'b110: st_LB = 1'b1;
            3'b11x: st_LB = 1'b1;
            3'b1x0: st_LB = 1'bx;
            3'b1x1: st_LB = 1'bx;
            3'b1xx: st_LB = 1'bx;
            3'bx01: st_LB = 1'bx;
            3'bx0x: st_LB = 1'bx;
            3'bx10: st_LB = 1'bx;
            3'bx1x: st_LB = 1'bx;
            3'bxx0: st_LB = 1'bx;
            3'bxx1: st_LB = 1'bx;
            3'bxxx: st_LB = 1'bx;
            default: ;
        endcase
    end
    assign Q_int = st_PH1;
    assign SO_int = st_LB;
    assign Q = pwrgood ? Q_int : 1'bx;
    assign SO = pwrgood ? SO_int : 1'bx;
`ifndef FUNCTIONAL
    specify
        $setup(D, posedge CLK, 0.5200);
        $hold(posedge CLK, D, 0.0000);
        (posedge CLK => (Q : 1'bx)) = (0.2594, 0.3444);
        (posedge UPDATE => (Q : 1'bx)) = (0.2741, 0.6203);
        $setup(SI, negedge SCA, 0.4375);
        $hold(negedge SCA, SI, 0.0000);
        (posedge SCB => (SO : 1'bx)) = (0.2262, 0.3301);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // TOS_SFF_1_V
