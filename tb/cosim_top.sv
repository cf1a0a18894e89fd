// Self-test controller for ngspice d_cosim, one word and the checkerboard alone
`timescale 1ns / 1ps

module cosim_top (
    input  logic [18:0] din,
    output logic [22:0] dout_search,
    output logic [20:0] dout_write
);
    // ivlng passes at most 32 bits through one port, so the outputs take two
    logic        CLK, RST_N, TEST_EN;
    logic [15:0] CAM_MATCH;
    logic        CAM_WE, CAM_SE, DONE, PASS;
    logic [3:0]  CAM_WADDR, FAIL_WORD;
    logic [15:0] CAM_WDATA, CAM_KEY;

    assign {CAM_MATCH, TEST_EN, RST_N, CLK} = din;
    assign dout_search = {DONE, PASS, FAIL_WORD, CAM_SE, CAM_KEY};
    assign dout_write = {CAM_WE, CAM_WADDR, CAM_WDATA};

    bist #(.WORDS(1), .PATTERNS(1)) controller (
        .CLK(CLK),
        .RST_N(RST_N),
        .TEST_EN(TEST_EN),
        .SYS_WE(1'b0),
        .SYS_WADDR(4'd0),
        .SYS_WDATA(16'h0000),
        .SYS_SE(1'b0),
        .SYS_KEY(16'h0000),
        .CAM_WE(CAM_WE),
        .CAM_WADDR(CAM_WADDR),
        .CAM_WDATA(CAM_WDATA),
        .CAM_SE(CAM_SE),
        .CAM_KEY(CAM_KEY),
        .CAM_MATCH(CAM_MATCH),
        .DONE(DONE),
        .PASS(PASS),
        .FAIL_WORD(FAIL_WORD)
    );
endmodule
