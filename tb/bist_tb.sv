// Self-test controller around the macro model, with flag faults injected between them

`timescale 1ns / 1ps

// Search kinds, counted from the last write: the stored value, bit 0 flipped, other bits flipped
`define KIND_NONE    0
`define KIND_STORED  1
`define KIND_CHARGE  2
`define KIND_ONE_HOT 3

module bist_harness #(
    parameter int WORDS = 16,
    parameter int PATTERNS = 4
) (
    input logic clk
);

  localparam int TEST_CYCLES = PATTERNS * 18 * WORDS;
  localparam int CYCLE_LIMIT = TEST_CYCLES + 16;

  // TEST_EN reaches the sequencer on the first falling edge and the first write goes out
  // on the second. The flags of the last search are sampled on the second rising edge
  // after it goes out and judged on the third, where DONE rises.
  localparam int DONE_CYCLES = TEST_CYCLES + 4;
  localparam int HOLD_CYCLES = 20;

  logic        rst_n = 1'b0;
  logic        test_en = 1'b0;
  logic        sys_we = 1'b0, sys_se = 1'b0;
  logic [3:0]  sys_waddr = '0;
  logic [15:0] sys_wdata = '0, sys_key = '0;

  logic        cam_we, cam_se, done, pass;
  logic [3:0]  cam_waddr, fail_word;
  logic [15:0] cam_wdata, cam_key, model_match, cam_match;

  bist #(.WORDS(WORDS), .PATTERNS(PATTERNS)) dut (
      .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en),
      .SYS_WE(sys_we), .SYS_WADDR(sys_waddr), .SYS_WDATA(sys_wdata),
      .SYS_SE(sys_se), .SYS_KEY(sys_key),
      .CAM_WE(cam_we), .CAM_WADDR(cam_waddr), .CAM_WDATA(cam_wdata),
      .CAM_SE(cam_se), .CAM_KEY(cam_key), .CAM_MATCH(cam_match),
      .DONE(done), .PASS(pass), .FAIL_WORD(fail_word));

  bulseg macro (
      .CLK(clk), .WE(cam_we), .WADDR(cam_waddr), .WDATA(cam_wdata),
      .SE(cam_se), .KEY(cam_key), .MATCH(model_match));

  // flag injector
  int fault_word[2] = '{-1, -1};
  int fault_kind[2] = '{`KIND_NONE, `KIND_NONE};
  int searches_since_write = 0;
  logic [15:0] flip = '0;

  function automatic logic [15:0] flips_for(int kind);
    logic [15:0] mask = '0;
    for (int f = 0; f < 2; f++)
      if (fault_kind[f] == kind && fault_word[f] >= 0)
        mask[fault_word[f]] = 1'b1;
    return mask;
  endfunction

  // The flip follows the search that the macro takes on this edge, and holds with its flags.
  always @(posedge clk)
    if (!test_en) begin
      searches_since_write <= 0;
      flip <= '0;
    end else if (cam_we) begin
      searches_since_write <= 0;
    end else if (cam_se) begin
      case (searches_since_write % 17)
        0:       flip <= flips_for(`KIND_STORED);
        1:       flip <= flips_for(`KIND_CHARGE);
        default: flip <= flips_for(`KIND_ONE_HOT);
      endcase
      searches_since_write <= searches_since_write + 1;
    end

  assign cam_match = model_match ^ flip;

  // macro operations during a test
  int writes = 0, searches = 0, collisions = 0, stray_writes = 0;

  always @(posedge clk)
    if (test_en) begin
      if (cam_we) writes++;
      if (cam_se) searches++;
      if (cam_we && cam_se) collisions++;
      if (cam_we && cam_waddr >= WORDS) stray_writes++;
    end

  // system side while the test is off
  int system_cycles = 0, passthrough_errors = 0;

  always @(negedge clk)
    if (!test_en) begin
      system_cycles++;
      sys_we    <= (system_cycles % 3 == 0);
      sys_se    <= (system_cycles % 3 == 1);
      sys_waddr <= 4'(system_cycles * 7);
      sys_wdata <= 16'(system_cycles * 40503);
      sys_key   <= 16'(system_cycles * 12345);
    end

  always @(posedge clk)
    if (!test_en && rst_n
        && {cam_we, cam_waddr, cam_wdata, cam_se, cam_key}
           !== {sys_we, sys_waddr, sys_wdata, sys_se, sys_key})
      passthrough_errors++;

  // Bench inputs change through nonblocking assignments on the falling edge, where the
  // controller's own registers switch, to avoid a race with them.
  task automatic reset();
    rst_n <= 1'b0;
    repeat (2) @(negedge clk);
    rst_n <= 1'b1;
  endtask

  function automatic string kind_name(int kind);
    case (kind)
      `KIND_STORED:  return "stored value";
      `KIND_CHARGE:  return "bit 0 flipped";
      `KIND_ONE_HOT: return "one-hot miss";
      default:       return "none";
    endcase
  endfunction

  function automatic string fault_text();
    string text = "";
    for (int f = 0; f < 2; f++)
      if (fault_kind[f] != `KIND_NONE)
        text = {text, (text == "") ? "" : " and",
                $sformatf(" word %0d on %s", fault_word[f], kind_name(fault_kind[f]))};
    if (text == "") return ", clean";
    return {", fault in", text};
  endfunction

  // One test run. With abort_after > 0 the run is dropped after that many cycles, once
  // the first fault has been caught, and restarted without faults.
  task automatic run(input int number, input int word_a, input int kind_a, input int word_b,
                     input int kind_b, input logic expect_pass, input logic [3:0] expect_word,
                     input int abort_after, output logic ok);
    int cycles;
    logic held, caught;
    logic final_done, final_pass;
    logic [3:0] final_word;
    string label, expected, got;

    passthrough_errors = 0;
    fault_word = '{word_a, word_b};
    fault_kind = '{kind_a, kind_b};
    label = $sformatf("run %0d WORDS %0d PATTERNS %0d%s", number, WORDS, PATTERNS, fault_text());
    if (abort_after > 0) label = {label, ", aborted and restarted clean"};
    repeat (6) @(negedge clk);

    test_en <= 1'b1;
    caught = 1'b1;
    if (abort_after > 0) begin
      repeat (abort_after) @(negedge clk);
      caught = fail_word === 4'(word_a);
      test_en <= 1'b0;
      fault_word = '{-1, -1};
      fault_kind = '{`KIND_NONE, `KIND_NONE};
      repeat (3) @(negedge clk);
      test_en <= 1'b1;
    end
    {writes, searches, collisions, stray_writes} = '0;

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    {final_done, final_pass, final_word} = {done, pass, fail_word};

    // results must hold and the macro stay idle while TEST_EN is high
    held = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if ({done, pass, fail_word} !== {final_done, final_pass, final_word}) held = 1'b0;
    end
    test_en <= 1'b0;

    ok = final_done === 1'b1 && cycles == DONE_CYCLES && final_pass === expect_pass
         && (expect_pass || final_word === expect_word)
         && (!expect_pass || final_word === 4'd0)
         && held && caught && passthrough_errors == 0
         && writes == PATTERNS * WORDS && searches == PATTERNS * 17 * WORDS
         && collisions == 0 && stray_writes == 0;

    expected = "PASS 1";
    if (!expect_pass) expected = $sformatf("PASS 0 FAIL_WORD %0d", expect_word);
    got = $sformatf("DONE %b PASS %b FAIL_WORD %0d after %0d cycles, %0d writes, %0d searches",
                    final_done, final_pass, final_word, cycles, writes, searches);
    if (cycles >= CYCLE_LIMIT) got = {got, ", cycle limit reached"};
    else if (cycles != DONE_CYCLES) got = {got, $sformatf(", DONE due after %0d", DONE_CYCLES)};
    if (collisions > 0) got = {got, $sformatf(", %0d cycles with WE and SE", collisions)};
    if (stray_writes > 0) got = {got, $sformatf(", %0d writes past the last word", stray_writes)};
    if (!held) got = {got, ", results did not hold"};
    if (!caught) got = {got, $sformatf(", FAIL_WORD not %0d before the abort", word_a)};
    if (passthrough_errors > 0)
      got = {got, $sformatf(", %0d system cycles not passed through", passthrough_errors)};
    if (ok) $display("%s: expected %s, got %s: ok", label, expected, got);
    else $display("%s: expected %s, got %s: WRONG", label, expected, got);
  endtask

endmodule


module bist_tb;

  logic clk = 1'b0;
  int failures = 0;
  int runs = 0;

  always #2.5 clk = !clk;

  bist_harness #(.WORDS(16), .PATTERNS(4)) all_words (.clk(clk));
  bist_harness #(.WORDS(4), .PATTERNS(2)) four_words (.clk(clk));

  task automatic tally(logic ok);
    runs++;
    if (!ok) failures++;
  endtask

  int fault_words[3] = '{0, 9, 15};

  initial begin
    logic ok;

    fork
      all_words.reset();
      four_words.reset();
    join

    all_words.run(runs + 1, -1, `KIND_NONE, -1, `KIND_NONE, 1'b1, 4'd0, 0, ok);
    tally(ok);

    foreach (fault_words[w])
      for (int kind = `KIND_STORED; kind <= `KIND_ONE_HOT; kind++) begin
        all_words.run(runs + 1, fault_words[w], kind, -1, `KIND_NONE, 1'b0, 4'(fault_words[w]), 0,
                      ok);
        tally(ok);
      end

    // The first failing search sees word 9, and the one-hot misses of word 2 follow.
    all_words.run(runs + 1, 9, `KIND_STORED, 2, `KIND_ONE_HOT, 1'b0, 4'd9, 0, ok);
    tally(ok);
    // both words fail in one search, so the lower index is kept
    all_words.run(runs + 1, 12, `KIND_CHARGE, 3, `KIND_CHARGE, 1'b0, 4'd3, 0, ok);
    tally(ok);
    all_words.run(runs + 1, 5, `KIND_STORED, -1, `KIND_NONE, 1'b1, 4'd0, 300, ok);
    tally(ok);

    four_words.run(runs + 1, -1, `KIND_NONE, -1, `KIND_NONE, 1'b1, 4'd0, 0, ok);
    tally(ok);
    four_words.run(runs + 1, 9, `KIND_STORED, -1, `KIND_NONE, 1'b1, 4'd0, 0, ok);
    tally(ok);
    four_words.run(runs + 1, 2, `KIND_ONE_HOT, -1, `KIND_NONE, 1'b0, 4'd2, 0, ok);
    tally(ok);
    four_words.run(runs + 1, 3, `KIND_CHARGE, 15, `KIND_STORED, 1'b0, 4'd3, 0, ok);
    tally(ok);

    $display("runs: %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
