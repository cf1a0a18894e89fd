// Self-test controller for the Bulseg CAM. While TEST_EN is high it takes the macro's
// write and search ports, writes each background pattern into words 0 to WORDS-1 and then
// searches every word with its stored value, with bit 0 flipped and with each other bit
// flipped. It drives the macro from falling-edge registers, samples MATCH a full cycle
// after each search edge, and keeps the first word whose flag was wrong.

module bist #(
    parameter int WORDS = 16,
    parameter int PATTERNS = 4
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,

    input  logic        SYS_WE,
    input  logic [3:0]  SYS_WADDR,
    input  logic [15:0] SYS_WDATA,
    input  logic        SYS_SE,
    input  logic [15:0] SYS_KEY,

    output logic        CAM_WE,
    output logic [3:0]  CAM_WADDR,
    output logic [15:0] CAM_WDATA,
    output logic        CAM_SE,
    output logic [15:0] CAM_KEY,
    input  logic [15:0] CAM_MATCH,

    output logic        DONE,
    output logic        PASS,
    output logic [3:0]  FAIL_WORD
);

  localparam logic [3:0]  LAST_WORD    = 4'(WORDS - 1);
  localparam logic [1:0]  LAST_PATTERN = 2'(PATTERNS - 1);
  localparam logic [4:0]  LAST_SEARCH  = 5'd16;
  localparam logic [15:0] WORD_MASK    = 16'((17'd1 << WORDS) - 17'd1);

  if (WORDS < 1 || WORDS > 16) begin : check_words
    $error("bist: WORDS must lie between 1 and 16");
  end
  if (PATTERNS < 1 || PATTERNS > 4) begin : check_patterns
    $error("bist: PATTERNS must lie between 1 and 4");
  end

  // checkerboard, its inverse, walking one, walking zero
  function automatic logic [15:0] background(input logic [1:0] pattern, input logic [3:0] word);
    logic [15:0] one_hot;
    one_hot = 16'd1 << word;
    case (pattern)
      2'd0:    background = word[0] ? 16'hAAAA : 16'h5555;
      2'd1:    background = word[0] ? 16'h5555 : 16'hAAAA;
      2'd2:    background = one_hot;
      default: background = ~one_hot;
    endcase
  endfunction

  // sequence position
  logic        searching, finished;
  logic [1:0]  pattern;
  logic [3:0]  word;
  logic [4:0]  search;

  // macro drive
  logic        we_q, se_q;
  logic [3:0]  address_q;
  logic [15:0] data_q;

  // check pipeline: sent with the key, searched at the macro's edge, sampled with MATCH
  logic        sent_check, sent_stored, sent_pair;
  logic [3:0]  sent_word;
  logic        searched_check, searched_stored, searched_pair;
  logic [3:0]  searched_word;
  logic [15:0] match_q, expected_q;

  // results
  logic        failed;

  // TEST_EN seen on each edge
  logic        enabled, checking;

  logic [15:0] stored_value, key, expected, wrong;
  logic [3:0]  first_wrong;

  assign stored_value = background(pattern, word);
  assign key = (search == 5'd0) ? stored_value : stored_value ^ (16'd1 << 4'(search - 5'd1));

  // Both the key and the write data come from one register, because the controller
  // never writes and searches in the same cycle.
  assign CAM_WE    = TEST_EN ? we_q      : SYS_WE;
  assign CAM_WADDR = TEST_EN ? address_q : SYS_WADDR;
  assign CAM_WDATA = TEST_EN ? data_q    : SYS_WDATA;
  assign CAM_SE    = TEST_EN ? se_q      : SYS_SE;
  assign CAM_KEY   = TEST_EN ? data_q    : SYS_KEY;

  // TEST_EN is taken on the rising edge for the result stages and half a cycle later for
  // the sequencer. Beside that one register its only load is the port mux, which leaves
  // room for the hold delay that the macro's pins need.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      checking <= 1'b0;
    else
      checking <= TEST_EN;
  end

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      enabled <= 1'b0;
    else
      enabled <= checking;
  end

  // sequencer and macro drive
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      {searching, finished, pattern, word, search} <= '0;
      {we_q, se_q, address_q, data_q} <= '0;
      {sent_check, sent_stored, sent_pair, sent_word} <= '0;
    end else if (!enabled) begin
      {searching, finished, pattern, word, search} <= '0;
      {we_q, se_q, address_q, data_q} <= '0;
      {sent_check, sent_stored, sent_pair, sent_word} <= '0;
    end else if (finished) begin
      {we_q, se_q, sent_check} <= '0;
    end else begin
      we_q        <= !searching;
      se_q        <= searching;
      address_q   <= word;
      data_q      <= searching ? key : stored_value;
      sent_check  <= searching;
      sent_stored <= (search == 5'd0);
      sent_pair   <= !pattern[1];
      sent_word   <= word;

      if (!searching) begin
        searching <= (word == LAST_WORD);
        word <= (word == LAST_WORD) ? 4'd0 : word + 4'd1;
      end else if (search != LAST_SEARCH) begin
        search <= search + 5'd1;
      end else begin
        search <= 5'd0;
        word <= (word == LAST_WORD) ? 4'd0 : word + 4'd1;
        if (word == LAST_WORD) begin
          searching <= 1'b0;
          finished <= (pattern == LAST_PATTERN);
          pattern <= pattern + 2'd1;
        end
      end
    end
  end

  // A key with one bit flipped equals no stored word in any of the four patterns, so
  // only a stored-value search expects flags. Checkerboard words match every other word.
  for (genvar i = 0; i < 16; i++) begin : expect_flag
    assign expected[i] = searched_stored
        && (searched_word == 4'(i) || (searched_pair && searched_word[0] == 1'(i)));
  end

  // Both sampled vectors are zero outside a check and past the last word.
  assign wrong = match_q ^ expected_q;

  always_comb begin
    first_wrong = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (wrong[i]) first_wrong = 4'(i);
  end

  // MATCH capture and results
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      {searched_check, searched_stored, searched_pair, searched_word} <= '0;
      {match_q, expected_q, failed, FAIL_WORD, DONE} <= '0;
    end else if (!checking) begin
      {searched_check, searched_stored, searched_pair, searched_word} <= '0;
      {match_q, expected_q, failed, FAIL_WORD, DONE} <= '0;
    end else begin
      {searched_check, searched_stored, searched_pair, searched_word} <=
          {sent_check, sent_stored, sent_pair, sent_word};
      match_q    <= CAM_MATCH & WORD_MASK & {16{searched_check}};
      expected_q <= expected & WORD_MASK & {16{searched_check}};

      if (!failed && |wrong)
        FAIL_WORD <= first_wrong;
      failed <= failed | (|wrong);
      DONE <= DONE | (finished && !sent_check && !searched_check);
    end
  end

  assign PASS = DONE && !failed;

endmodule
