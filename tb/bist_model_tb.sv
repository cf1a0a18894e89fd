// Whole self-test through the macro model: test time and energy
`timescale 1ns / 1ps

module bist_model_tb;
  localparam real PERIOD = 5.0;
  localparam int CYCLE_LIMIT = 4 * 18 * 16 + 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic cam_we, cam_se, done, pass;
  logic [3:0] cam_waddr, fail_word;
  logic [15:0] cam_wdata, cam_key, cam_match;

  bist #(.WORDS(16), .PATTERNS(4)) controller (
      .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en),
      .SYS_WE(1'b0), .SYS_WADDR(4'd0), .SYS_WDATA(16'd0), .SYS_SE(1'b0), .SYS_KEY(16'd0),
      .CAM_WE(cam_we), .CAM_WADDR(cam_waddr), .CAM_WDATA(cam_wdata),
      .CAM_SE(cam_se), .CAM_KEY(cam_key), .CAM_MATCH(cam_match),
      .DONE(done), .PASS(pass), .FAIL_WORD(fail_word));

  bulseg macro (
      .CLK(clk), .WE(cam_we), .WADDR(cam_waddr), .WDATA(cam_wdata),
      .SE(cam_se), .KEY(cam_key), .MATCH(cam_match));

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    real start;
    real energy;
    int cycles;
    int searches;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #0.5 test_en = 1'b1;
    start = $realtime;
    energy = macro.core.energy_total_fj;
    searches = macro.core.searches;
    cycles = 0;
    while (done !== 1'b1) begin
      @(posedge clk);
      cycles++;
      if (cycles > CYCLE_LIMIT)
        $fatal(1, "bist_model_tb: no DONE after %0d cycles", CYCLE_LIMIT);
    end
    $display("self-test: pass %0b fail_word %0d", pass, fail_word);
    $display("self_test_cycles = %0d", cycles);
    $display("self_test_us = %0.3f", ($realtime - start) / 1000.0);
    $display("self_test_searches = %0d", macro.core.searches - searches);
    $display("self_test_energy_pj = %0.2f", (macro.core.energy_total_fj - energy) / 1000.0);
    if (pass !== 1'b1)
      $fatal(1, "bist_model_tb: the self-test failed on the model");
    $finish;
  end
endmodule
