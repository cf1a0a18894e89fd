// Bulseg ternary CAM macro, timed real-number model (needs model/bulseg_model.sv)
`timescale 1ns/1ps

module bulseg_ternary (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDML,
    inout VSS,
`endif
    input CLK,
    input WE,
    input [3:0] WADDR,
    input [15:0] WDATA,
    input [15:0] WMASK,
    input SE,
    input [15:0] KEY,
    input [15:0] KMASK,
    output [15:0] MATCH,
    output HIT,
    output [3:0] ADDR
);

    // Words start never written: X=1 Y=1 in the NOR cells, which always miss, and
    // X=0 Y=0 in the NAND cells, which never conduct.
    bulseg_model #(.NAME("bulseg_ternary"), .INITIAL_X(16'hfff0), .INITIAL_Y(16'hfff0)) core (
        .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .WMASK(WMASK),
        .SE(SE), .KEY(KEY), .KMASK(KMASK),
        .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR)
    );

endmodule
