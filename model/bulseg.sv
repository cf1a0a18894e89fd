// Bulseg binary CAM macro, timed real-number model (needs model/bulseg_model.sv)
`timescale 1ns/1ps

module bulseg (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDML,
    inout VSS,
`endif
    input CLK,
    input WE,
    input [3:0] WADDR,
    input [15:0] WDATA,
    input SE,
    input [15:0] KEY,
    output [15:0] MATCH,
    output HIT,
    output [3:0] ADDR
);

    // A binary cell is a ternary one that is never masked. Its cells power up unknown.
    bulseg_model #(.NAME("bulseg"), .INITIAL_X('x), .INITIAL_Y('x)) core (
        .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .WMASK(16'h0000),
        .SE(SE), .KEY(KEY), .KMASK(16'h0000),
        .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR)
    );

endmodule
