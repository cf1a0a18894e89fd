// Function test of a Bulseg model against a table of cycles (+table=PATH)
`timescale 1ns/1ps

`define MODEL model.dut.core

module model_function_tb #(
    parameter bit TERNARY = 0
);

    localparam real PERIOD_NS = 5.0;
    localparam real TOLERANCE_NS = 0.001;
    localparam real VOLTAGE_TOLERANCE = 1.0e-6;
    localparam real ENERGY_TOLERANCE_FJ = 1.0e-3;
    localparam integer WORDS = 16;

    logic CLK = 0;
    logic WE = 0;
    logic [3:0] WADDR = 0;
    logic [15:0] WDATA = 0;
    logic [15:0] WMASK = 0;
    logic SE = 0;
    logic [15:0] KEY = 0;
    logic [15:0] KMASK = 0;
    wire [15:0] MATCH;
    wire HIT;
    wire [3:0] ADDR;

    if (TERNARY) begin : model
        bulseg_ternary dut (
            .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .WMASK(WMASK),
            .SE(SE), .KEY(KEY), .KMASK(KMASK), .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR)
        );
    end else begin : model
        bulseg dut (
            .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA),
            .SE(SE), .KEY(KEY), .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR)
        );
    end

    integer checks = 0;
    integer failures = 0;
    integer search_cycles = 0;

    // table
    string table_path;
    integer table_file;
    integer line_number = 0;

    // operation in the next cycle
    integer next_line;
    bit next_search;
    bit next_holds;
    logic [15:0] next_expected, next_unknown;
    logic next_hit;
    logic [3:0] next_address;
    real next_high_ns = PERIOD_NS / 2.0;
    real next_low_ns = PERIOD_NS / 2.0;

    // expected figures, from the table's timing line
    bit timing_given = 0;
    real clk_to_flag_ns, clk_to_addr_ns, match_delay_ns, ml_recovery_ns;

    // MATCH watch
    integer match_changes = 0;
    real match_change_time = 0.0;

    always @(MATCH) begin
        match_changes++;
        match_change_time = $realtime;
    end

    // HIT and ADDR watch, by time step, since the two may update in separate events
    integer encoder_changes = 0;
    real encoder_change_time = 0.0;

    always @(HIT, ADDR)
        if (encoder_changes == 0 || $realtime != encoder_change_time) begin
            encoder_changes++;
            encoder_change_time = $realtime;
        end

    function automatic void check(input bit ok, input integer line, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("model_function: FAIL line %0d: %s", line, what);
        end
    endfunction

    // table parsing

    function automatic string strip_comment(input string line);
        for (int position = 0; position < line.len(); position++)
            if (line[position] == "#")
                return line.substr(0, position - 1);
        return line;
    endfunction

    function automatic bit is_hex(input string text, input integer max_digits);
        if (text.len() == 0 || text.len() > max_digits)
            return 0;
        for (int position = 0; position < text.len(); position++)
            if (!(text[position] >= "0" && text[position] <= "9"
                  || text[position] >= "a" && text[position] <= "f"
                  || text[position] >= "A" && text[position] <= "F"))
                return 0;
        return 1;
    endfunction

    function automatic logic [15:0] hex_field(input string text, input integer max_digits);
        logic [15:0] value;
        if (!is_hex(text, max_digits))
            $fatal(1, "model_function: %s:%0d: bad hex value '%s'", table_path, line_number, text);
        void'($sscanf(text, "%h", value));
        return value;
    endfunction

    function automatic logic hit_field(input string text);
        if (text == "x")
            return 1'bx;
        if (text != "0" && text != "1")
            $fatal(1, "model_function: %s:%0d: bad HIT '%s'", table_path, line_number, text);
        return text == "1";
    endfunction

    function automatic logic [3:0] address_field(input string text);
        if (text == "x")
            return 'x;
        return hex_field(text, 1);
    endfunction

    function automatic real number_field(input string text);
        real value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model_function: %s:%0d: bad number '%s'", table_path, line_number, text);
        return value;
    endfunction

    function automatic void check_figure(input string name, input real actual, input real expected);
        check($abs(actual - expected) <= TOLERANCE_NS, line_number,
              $sformatf("%s_ns %0.4f, expected %0.4f", name, actual, expected));
    endfunction

    // Reads lines up to the next cycle's operation and drives its inputs. Phase and
    // energy lines take no cycle. Returns 0 at the end of the table.
    function automatic bit next_operation();
        string line, operation;
        string field [1:7];
        string first, second, third, fourth, fifth, sixth, seventh;
        integer count;

        WE = 0;
        SE = 0;
        WMASK = 0;
        KMASK = 0;
        next_search = 0;
        next_holds = 0;
        next_unknown = '0;
        next_high_ns = PERIOD_NS / 2.0;
        next_low_ns = PERIOD_NS / 2.0;

        while ($fgets(line, table_file)) begin
            line_number++;
            line = strip_comment(line);
            operation = "";
            // Icarus cannot scan into string array elements
            count = $sscanf(line, "%s %s %s %s %s %s %s %s", operation,
                            first, second, third, fourth, fifth, sixth, seventh);
            if (count <= 0)
                continue;
            field = '{first, second, third, fourth, fifth, sixth, seventh};
            next_line = line_number;

            if (operation == "timing" && count == 5) begin
                clk_to_flag_ns = number_field(field[1]);
                clk_to_addr_ns = number_field(field[2]);
                match_delay_ns = number_field(field[3]);
                ml_recovery_ns = number_field(field[4]);
                timing_given = 1;
                check_figure("clk_to_flag", `MODEL.clk_to_flag_ns, clk_to_flag_ns);
                check_figure("clk_to_addr", `MODEL.clk_to_addr_ns, clk_to_addr_ns);
                check_figure("match_delay", `MODEL.match_delay_ns, match_delay_ns);
                check_figure("ml_recovery", `MODEL.ml_recovery_ns, ml_recovery_ns);
                continue;
            end
            if (!timing_given)
                $fatal(1, "model_function: %s:%0d: the timing line must come first", table_path, line_number);

            if (operation == "write" && count == 3) begin
                WE = 1;
                WADDR = hex_field(field[1], 1);
                WDATA = hex_field(field[2], 4);
                next_holds = 1;
                return 1;
            end else if (operation == "search" && (count == 5 || count == 6)) begin
                SE = 1;
                KEY = hex_field(field[1], 4);
                next_search = 1;
                next_expected = hex_field(field[2], 4);
                next_hit = hit_field(field[3]);
                next_address = address_field(field[4]);
                if (count == 6)
                    next_unknown = hex_field(field[5], 4);
                return 1;
            end else if (operation == "write_search" && count == 8) begin
                WE = 1;
                WADDR = hex_field(field[1], 1);
                WDATA = hex_field(field[2], 4);
                SE = 1;
                KEY = hex_field(field[3], 4);
                next_search = 1;
                next_expected = hex_field(field[4], 4);
                next_hit = hit_field(field[5]);
                next_address = address_field(field[6]);
                next_unknown = hex_field(field[7], 4);
                return 1;
            end else if (operation == "idle" && (count == 3 || count == 4)) begin
                KEY = hex_field(field[1], 4);
                next_expected = hex_field(field[2], 4);
                if (count == 4)
                    next_unknown = hex_field(field[3], 4);
                return 1;
            end else if (operation == "high_ns" && count == 2) begin
                next_high_ns = number_field(field[1]);
                next_low_ns = PERIOD_NS - next_high_ns;
            end else if (operation == "low_ns" && count == 2) begin
                next_low_ns = number_field(field[1]);
                next_high_ns = PERIOD_NS - next_low_ns;
            end else if (operation == "wmask" && count == 2 && TERNARY) begin
                WMASK = hex_field(field[1], 4);
            end else if (operation == "kmask" && count == 2 && TERNARY) begin
                KMASK = hex_field(field[1], 4);
            end else if (operation == "energy" && count == 2) begin
                check($abs(`MODEL.search_energy_fj - number_field(field[1])) <= ENERGY_TOLERANCE_FJ,
                      line_number, $sformatf("energy %0.3f fJ", `MODEL.search_energy_fj));
            end else begin
                $fatal(1, "model_function: %s:%0d: cannot parse", table_path, line_number);
            end
        end
        return 0;
    endfunction

    // checks

    function automatic bit flags_as_expected(input logic [15:0] flags, input logic [15:0] expected,
                                             input logic [15:0] unknown);
        for (int index = 0; index < WORDS; index++)
            if (unknown[index] ? flags[index] !== 1'bx : flags[index] !== expected[index])
                return 0;
        return 1;
    endfunction

    function automatic integer lowest_word(input logic [15:0] flags);
        for (int index = 0; index < WORDS; index++)
            if (flags[index])
                return index;
        return -1;
    endfunction

    task automatic check_ml_level(input integer line, input integer word, input real level,
                                  input string when);
        check($abs(`MODEL.ml_v[word] - level) <= VOLTAGE_TOLERANCE, line,
              $sformatf("ML%0d %0.3f V %s, expected %0.3f V", word, `MODEL.ml_v[word], when, level));
    endtask

    // Steps through a matching word's ML from CLK rising, with one mismatching word for contrast.
    task automatic check_ml(input integer line, input integer hit, input integer miss, input real high_ns);
        real vdd, discharged_ns, recovered_ns;

        vdd = `MODEL.vdd_v;
        discharged_ns = match_delay_ns + `MODEL.t_ml_ns;
        recovered_ns = high_ns + ml_recovery_ns;

        #(match_delay_ns - TOLERANCE_NS);
        check_ml_level(line, hit, vdd, "before match_delay");

        #(2.0 * TOLERANCE_NS);
        check_ml_level(line, hit, vdd / 2.0, "after match_delay");

        #(`MODEL.t_ml_ns);
        check_ml_level(line, hit, 0.0, "after t_ml");
        if (miss >= 0)
            check_ml_level(line, miss, vdd, "after t_ml");

        #(recovered_ns - discharged_ns - 2.0 * TOLERANCE_NS);
        check_ml_level(line, hit, 0.0, "before ml_recovery");

        #(2.0 * TOLERANCE_NS);
        check_ml_level(line, hit, vdd, "after ml_recovery");
    endtask

    // cycles

    initial begin
        integer line, hit, miss;
        bit search, holds, more;
        logic [15:0] expected, unknown, previous;
        logic hit_expected, previous_hit;
        logic [3:0] address_expected, previous_address;
        real rise_time, high_ns, delay_ns;

        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_function: give +table=PATH");
        table_file = $fopen(table_path, "r");
        if (table_file == 0)
            $fatal(1, "model_function: cannot open %s", table_path);

        // the model reads its parameters at time zero
        #(TOLERANCE_NS);

        if (!next_operation())
            $fatal(1, "model_function: %s holds no operation", table_path);
        #(next_low_ns - TOLERANCE_NS);

        do begin
            line = next_line;
            search = next_search;
            holds = next_holds;
            expected = next_expected;
            unknown = next_unknown;
            high_ns = next_high_ns;
            hit_expected = next_hit;
            address_expected = next_address;
            previous = MATCH;
            previous_hit = HIT;
            previous_address = ADDR;
            search_cycles += search;

            CLK = 1;
            rise_time = $realtime;
            match_changes = 0;
            encoder_changes = 0;

            hit = lowest_word(expected & ~unknown);
            miss = lowest_word(~expected & ~unknown);
            if (search && unknown == '0 && hit >= 0)
                fork
                    check_ml(line, hit, miss, high_ns);
                join_none

            #(high_ns);
            CLK = 0;
            more = next_operation();

            #(next_low_ns - TOLERANCE_NS);
            if (holds)
                check(MATCH === previous, line, $sformatf("MATCH %h, expected to hold %h", MATCH, previous));
            else
                check(flags_as_expected(MATCH, expected, unknown), line,
                      $sformatf("MATCH %h, expected %h with unknown %h", MATCH, expected, unknown));

            if (search)
                check(HIT === hit_expected && ADDR === address_expected, line,
                      $sformatf("HIT %b ADDR %h, expected %b %h", HIT, ADDR, hit_expected, address_expected));
            else
                check(HIT === previous_hit && ADDR === previous_address, line,
                      $sformatf("HIT %b ADDR %h, expected to hold %b %h", HIT, ADDR, previous_hit, previous_address));

            if (MATCH !== previous) begin
                delay_ns = match_change_time - rise_time;
                check(match_changes == 1 && $abs(delay_ns - clk_to_flag_ns) <= TOLERANCE_NS, line,
                      $sformatf("MATCH changed %0d times, last %0.4f ns after CLK rising", match_changes, delay_ns));
            end else begin
                check(match_changes == 0, line, "MATCH glitched");
            end

            if (HIT !== previous_hit || ADDR !== previous_address) begin
                delay_ns = encoder_change_time - rise_time;
                check(encoder_changes == 1 && $abs(delay_ns - clk_to_addr_ns) <= TOLERANCE_NS, line,
                      $sformatf("HIT and ADDR changed in %0d time steps, last %0.4f ns after CLK rising",
                                encoder_changes, delay_ns));
            end else begin
                check(encoder_changes == 0, line, "HIT or ADDR glitched");
            end

            #(TOLERANCE_NS);
        end while (more);

        check(`MODEL.searches == search_cycles, line_number,
              $sformatf("model counted %0d searches, table has %0d", `MODEL.searches, search_cycles));

        $display("model_function: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "model_function: failed");
        $finish;
    end

endmodule
