// Reset test of the self-test controller: every output must be known once reset has been seen

`timescale 1ns / 1ps

module bist_reset_tb;

  localparam int OUTPUT_BITS = 44;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_en;
  logic        sys_we, sys_se;
  logic [3:0]  sys_waddr;
  logic [15:0] sys_wdata, sys_key, cam_match;

  logic        cam_we, cam_se, done, pass;
  logic [3:0]  cam_waddr, fail_word;
  logic [15:0] cam_wdata, cam_key;

  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  always #2.5 clk = !clk;

  bist #(.WORDS(16), .PATTERNS(4)) dut (
      .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en),
      .SYS_WE(sys_we), .SYS_WADDR(sys_waddr), .SYS_WDATA(sys_wdata),
      .SYS_SE(sys_se), .SYS_KEY(sys_key),
      .CAM_WE(cam_we), .CAM_WADDR(cam_waddr), .CAM_WDATA(cam_wdata),
      .CAM_SE(cam_se), .CAM_KEY(cam_key), .CAM_MATCH(cam_match),
      .DONE(done), .PASS(pass), .FAIL_WORD(fail_word));

  // One sticky bit for each output bit, in port order from CAM_WE.
  task automatic check_signal(string name, logic [15:0] value, int width, int offset, string where);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        if (!ever_unknown[offset + i])
          $display("unknown %s[%0d] %s at %0t ps", name, i, where, $time);
        ever_unknown[offset + i] = 1'b1;
      end
  endtask

  // The macro side follows the system side with TEST_EN low, so it is only checked once
  // the inputs are known.
  task automatic check(string where, logic status_only);
    if (!status_only) begin
      check_signal("CAM_WE", 16'(cam_we), 1, 0, where);
      check_signal("CAM_WADDR", 16'(cam_waddr), 4, 1, where);
      check_signal("CAM_WDATA", cam_wdata, 16, 5, where);
      check_signal("CAM_SE", 16'(cam_se), 1, 21, where);
      check_signal("CAM_KEY", cam_key, 16, 22, where);
    end
    check_signal("DONE", 16'(done), 1, 38, where);
    check_signal("PASS", 16'(pass), 1, 39, where);
    check_signal("FAIL_WORD", 16'(fail_word), 4, 40, where);
    checks++;
  endtask

  task automatic drive(logic level, logic enable);
    test_en = enable;
    {sys_we, sys_se} = {2{level}};
    sys_waddr = {4{level}};
    {sys_wdata, sys_key, cam_match} = {48{level}};
  endtask

  // Check a little after every edge for the given number of cycles.
  task automatic run_and_check(int cycles, string where, logic status_only = 1'b0);
    repeat (2 * cycles) begin
      @(clk);
      #0.5 check(where, status_only);
    end
  endtask

  task automatic reset_with(logic fill, logic level, string name);
    @(posedge clk);
    #1 rst_n = 1'b0;
    drive(fill, fill);
    run_and_check(4, {name, ", status in reset"}, 1'b1);

    drive(level, 1'b0);
    run_and_check(1, {name, ", in reset, TEST_EN low"});
    drive(level, 1'b1);
    run_and_check(1, {name, ", in reset, TEST_EN high"});

    drive(level, 1'b0);
    #1 rst_n = 1'b1;
    run_and_check(4, {name, ", after reset, TEST_EN low"});
    drive(level, 1'b1);
    run_and_check(40, {name, ", after reset, TEST_EN high"});
  endtask

  initial begin
    rst_n = 1'b1;
    drive(1'bx, 1'bx);

    reset_with(1'bx, 1'b0, "inputs X in reset");
    reset_with(1'b0, 1'b0, "inputs 0 in reset");
    reset_with(1'b1, 1'b1, "inputs 1 in reset");

    $display("checks: %0d at %0d output bits", checks, OUTPUT_BITS);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
