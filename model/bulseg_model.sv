// Timed real-number model behind both Bulseg macros. Every cell holds the two bits X
// and Y of the ternary cell, so the binary macro is this model with its masks held low,
// storing X as the complement of the data and Y as the data. A search's flags appear
// clk_to_flag after CLK rises and HIT and ADDR follow them after t_encode, with every
// delay, energy and the hazard margin read from one parameter file per corner.
`timescale 1ns/1ps

module bulseg_model #(
    // messages and the plusarg NAME_params
    parameter string NAME = "bulseg",
    // cell contents before the first write
    parameter logic [15:0] INITIAL_X = 'x,
    parameter logic [15:0] INITIAL_Y = 'x
) (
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

    localparam integer WORDS = 16;
    localparam integer BITS = 16;
    localparam integer NAND_BITS = 4;
    localparam logic [BITS-1:0] NAND_SEGMENT = 16'h000f;
    localparam real NEVER = -1.0e30;

    // A search is in flight from CLK rising to its flags. Slots only overlap when
    // the period is below clk_to_flag, so four cover any clock the model can meet.
    localparam integer SLOTS = 4;

    // parameter file
    localparam integer PARAM_COUNT = 25;
    localparam integer CORNER = 0;
    localparam integer VDD_V = 1;
    localparam integer T_SLEN = 2;
    localparam integer T_SEARCHLINE = 3;
    localparam integer T_CHAIN = 4;
    localparam integer T_M1B = 5;
    localparam integer T_ML = 6;
    localparam integer T_M2 = 7;
    localparam integer T_STROBE = 8;
    localparam integer T_LATCH = 9;
    localparam integer T_FLAG = 10;
    localparam integer T_ENCODE = 11;
    localparam integer T_PREB = 12;
    localparam integer T_PRECHARGE = 13;
    localparam integer T_SETUP = 14;
    localparam integer T_HOLD = 15;
    localparam integer HAZARD_MARGIN = 16;
    localparam integer E_FIXED = 17;
    localparam integer E_MISS0 = 18;
    localparam integer E_MISS1 = 19;
    localparam integer E_MISS2 = 20;
    localparam integer E_MISS3 = 21;
    localparam integer E_RACE = 22;
    localparam integer E_MATCH = 23;
    localparam integer E_IDLE = 24;
    localparam integer LAST_TIMING = T_HOLD;

    string param_names [0:PARAM_COUNT-1] = '{
        "corner", "vdd_v",
        "t_slen_ns", "t_searchline_ns", "t_chain_ns", "t_m1b_ns", "t_ml_ns", "t_m2_ns",
        "t_strobe_ns", "t_latch_ns", "t_flag_ns", "t_encode_ns", "t_preb_ns", "t_precharge_ns",
        "t_setup_ns", "t_hold_ns",
        "hazard_margin_mv",
        "e_fixed_fj", "e_miss0_fj", "e_miss1_fj", "e_miss2_fj", "e_miss3_fj",
        "e_race_fj", "e_match_fj", "e_idle_fj"
    };
    real param_values [0:PARAM_COUNT-1];
    integer param_seen [0:PARAM_COUNT-1];

    string corner;
    real vdd_v;
    real t_slen_ns, t_searchline_ns, t_chain_ns, t_m1b_ns, t_ml_ns, t_m2_ns;
    real t_strobe_ns, t_latch_ns, t_flag_ns, t_encode_ns, t_preb_ns, t_precharge_ns;
    real t_setup_ns, t_hold_ns;
    real hazard_margin_mv;
    real e_fixed_fj, e_race_fj, e_match_fj, e_idle_fj;
    real e_miss_fj [0:NAND_BITS-1];

    // datasheet figures
    real clk_to_flag_ns, clk_to_addr_ns, match_delay_ns, ml_recovery_ns, sense_done_ns, min_high_ns;

    // observables for benches
    real ml_v [0:WORDS-1];
    real search_energy_fj = 0.0;
    real energy_total_fj = 0.0;
    integer searches = 0;

    // state
    logic [BITS-1:0] cell_x [0:WORDS-1];
    logic [BITS-1:0] cell_y [0:WORDS-1];
    logic [WORDS-1:0] match_flags;
    logic encoded_hit;
    logic [3:0] encoded_address;
    logic [WORDS-1:0] slot_flags [0:SLOTS-1];
    logic [WORDS-1:0] slot_discharge [0:SLOTS-1];
    bit slot_precharged [0:SLOTS-1];
    integer ml_owner [0:WORDS-1];

    // current cycle
    real last_rise = NEVER;
    real last_fall = NEVER;
    bit cycle_write = 0;
    bit cycle_search = 0;
    logic [3:0] cycle_address;
    integer cycle_slot = 0;

    // input changes
    real we_change = NEVER;
    real waddr_change = NEVER;
    real wdata_change = NEVER;
    real wmask_change = NEVER;
    real se_change = NEVER;
    real key_change = NEVER;
    real kmask_change = NEVER;

    assign MATCH = match_flags;
    assign HIT = encoded_hit;
    assign ADDR = encoded_address;

    // parameter file

    function automatic integer param_index(input string name);
        for (int index = 0; index < PARAM_COUNT; index++)
            if (param_names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic string strip_comment(input string line);
        for (int position = 0; position < line.len(); position++)
            if (line[position] == "#")
                return line.substr(0, position - 1);
        return line;
    endfunction

    task automatic read_params(input string path);
        integer file, line_number, count, index;
        string line, name, text, extra;
        real number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open parameter file %s", NAME, path);

        for (index = 0; index < PARAM_COUNT; index++)
            param_seen[index] = 0;

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            line = strip_comment(line);
            name = "";
            text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "%s: %s:%0d: expected 'name value'", NAME, path, line_number);

            index = param_index(name);
            if (index < 0)
                $fatal(1, "%s: %s:%0d: unknown name %s", NAME, path, line_number, name);
            if (param_seen[index])
                $fatal(1, "%s: %s:%0d: %s given twice", NAME, path, line_number, name);
            param_seen[index] = 1;

            if (index == CORNER) begin
                corner = text;
            end else begin
                // %f stops at the first bad character, so a trailing word means junk
                if ($sscanf(text, "%f%s", number, extra) != 1)
                    $fatal(1, "%s: %s:%0d: %s is not a number", NAME, path, line_number, text);
                // set-up may be negative: data can then arrive after CLK rising
                if (index <= LAST_TIMING && index != T_SETUP && number < 0.0)
                    $fatal(1, "%s: %s:%0d: %s must not be negative", NAME, path, line_number, name);
                param_values[index] = number;
            end
        end
        $fclose(file);

        for (index = 0; index < PARAM_COUNT; index++)
            if (!param_seen[index])
                $fatal(1, "%s: %s: %s is missing", NAME, path, param_names[index]);
    endtask

    task automatic apply_params();
        vdd_v = param_values[VDD_V];
        t_slen_ns = param_values[T_SLEN];
        t_searchline_ns = param_values[T_SEARCHLINE];
        t_chain_ns = param_values[T_CHAIN];
        t_m1b_ns = param_values[T_M1B];
        t_ml_ns = param_values[T_ML];
        t_m2_ns = param_values[T_M2];
        t_strobe_ns = param_values[T_STROBE];
        t_latch_ns = param_values[T_LATCH];
        t_flag_ns = param_values[T_FLAG];
        t_encode_ns = param_values[T_ENCODE];
        t_preb_ns = param_values[T_PREB];
        t_precharge_ns = param_values[T_PRECHARGE];
        t_setup_ns = param_values[T_SETUP];
        t_hold_ns = param_values[T_HOLD];
        hazard_margin_mv = param_values[HAZARD_MARGIN];
        e_fixed_fj = param_values[E_FIXED];
        e_miss_fj[0] = param_values[E_MISS0];
        e_miss_fj[1] = param_values[E_MISS1];
        e_miss_fj[2] = param_values[E_MISS2];
        e_miss_fj[3] = param_values[E_MISS3];
        e_race_fj = param_values[E_RACE];
        e_match_fj = param_values[E_MATCH];
        e_idle_fj = param_values[E_IDLE];
    endtask

    task automatic derive_figures();
        clk_to_flag_ns = t_slen_ns + t_searchline_ns + t_chain_ns + t_m1b_ns
                       + t_m2_ns + t_strobe_ns + t_latch_ns + t_flag_ns;
        clk_to_addr_ns = clk_to_flag_ns + t_encode_ns;
        match_delay_ns = t_slen_ns + t_searchline_ns + t_chain_ns + t_m1b_ns + t_ml_ns;
        ml_recovery_ns = t_preb_ns + t_precharge_ns;
        sense_done_ns = t_slen_ns + t_searchline_ns + t_chain_ns + t_m1b_ns
                      + t_m2_ns + t_strobe_ns + t_latch_ns;

        // the latches must decide before PREB falls at the rows, not before CLK falls
        min_high_ns = sense_done_ns - t_preb_ns;
    endtask

    // compare

    // a NOR cell conducts on a miss, unless its key bit is masked (both searchlines low)
    function automatic logic [BITS-1:0] misses(input integer word, input logic [BITS-1:0] key,
                                               input logic [BITS-1:0] kmask);
        return ~kmask & (cell_x[word] & key | cell_y[word] & ~key);
    endfunction

    // a NAND cell conducts on a match, and through either path when masked (both high)
    function automatic logic [BITS-1:0] conducts(input integer word, input logic [BITS-1:0] key,
                                                 input logic [BITS-1:0] kmask);
        return cell_x[word] & ~key | cell_y[word] & key | kmask & (cell_x[word] | cell_y[word]);
    endfunction

    function automatic logic nand_match(input integer word, input logic [BITS-1:0] key,
                                        input logic [BITS-1:0] kmask);
        logic [BITS-1:0] conducting;
        conducting = conducts(word, key, kmask);
        return &conducting[NAND_BITS-1:0];
    endfunction

    function automatic logic nor_match(input integer word, input logic [BITS-1:0] key,
                                       input logic [BITS-1:0] kmask);
        logic [BITS-1:0] missing;
        missing = misses(word, key, kmask);
        return ~|missing[BITS-1:NAND_BITS];
    endfunction

    function automatic logic word_match(input integer word, input logic [BITS-1:0] key,
                                        input logic [BITS-1:0] kmask);
        return nand_match(word, key, kmask) & nor_match(word, key, kmask);
    endfunction

    // NAND segment matches and NOR segment misses, or either is unknown
    function automatic bit may_race(input integer word, input logic [BITS-1:0] key,
                                    input logic [BITS-1:0] kmask);
        return nand_match(word, key, kmask) !== 1'b0 && nor_match(word, key, kmask) !== 1'b1;
    endfunction

    // energy

    // An unknown cell is charged as a miss, since it can hold either value.
    function automatic real word_energy(input integer word, input logic [BITS-1:0] key,
                                        input logic [BITS-1:0] kmask);
        logic [BITS-1:0] conducting;
        conducting = conducts(word, key, kmask);
        for (int bit_index = 0; bit_index < NAND_BITS; bit_index++)
            if (conducting[bit_index] !== 1'b1)
                return e_miss_fj[bit_index];
        if (nor_match(word, key, kmask) !== 1'b1)
            return e_race_fj;
        return e_match_fj;
    endfunction

    function automatic real search_energy(input logic [BITS-1:0] key, input logic [BITS-1:0] kmask);
        real total;
        total = e_fixed_fj;
        for (int word_index = 0; word_index < WORDS; word_index++)
            total += word_energy(word_index, key, kmask);
        return total;
    endfunction

    // encoder

    // HIT is the OR of the flags. ADDR is the lowest flag set, and unknown when an
    // unknown flag lies below it.
    function automatic logic [4:0] encode(input logic [WORDS-1:0] flags);
        for (int word_index = 0; word_index < WORDS; word_index++) begin
            if (flags[word_index] === 1'b1)
                return {1'b1, 4'(word_index)};
            if (flags[word_index] !== 1'b0)
                return {|flags, 4'bx};
        end
        return '0;
    endfunction

    // write and search

    // A don't care is X=0 Y=0 in a NOR cell and X=1 Y=1 in a NAND cell.
    task automatic store(input integer word, input logic [BITS-1:0] data, input logic [BITS-1:0] wmask);
        cell_x[word] = ~wmask & ~data | wmask & NAND_SEGMENT;
        cell_y[word] = ~wmask & data | wmask & NAND_SEGMENT;
    endtask

    task automatic write_word(input logic write_enable, input logic [3:0] address,
                              input logic [BITS-1:0] data, input logic [BITS-1:0] wmask);
        if ($isunknown(write_enable) || (write_enable && $isunknown(address))) begin
            for (int word_index = 0; word_index < WORDS; word_index++)
                store(word_index, 'x, 'x);
        end else if (write_enable) begin
            store(address, data, wmask);
        end
    endtask

    task automatic spoil_words(input logic [WORDS-1:0] affected);
        for (int word_index = 0; word_index < WORDS; word_index++)
            if (affected[word_index]) begin
                store(word_index, 'x, 'x);
                if (cycle_search)
                    slot_flags[cycle_slot][word_index] = 1'bx;
            end
    endtask

    task automatic deliver_flags(input integer slot, input real delay);
        #(delay);
        match_flags = slot_flags[slot];
    endtask

    task automatic step_ml(input integer slot, input integer number, input real delay, input real level);
        #(delay);
        if (slot_precharged[slot])
            return;
        for (int word_index = 0; word_index < WORDS; word_index++)
            if (slot_discharge[slot][word_index]) begin
                ml_v[word_index] = level;
                ml_owner[word_index] = number;
            end
    endtask

    task automatic recover_ml(input integer number);
        #(ml_recovery_ns);
        for (int word_index = 0; word_index < WORDS; word_index++)
            if (ml_owner[word_index] <= number)
                ml_v[word_index] = vdd_v;
    endtask

    task automatic start_search(input logic [BITS-1:0] key, input logic [BITS-1:0] kmask,
                                input logic search_enable);
        logic [WORDS-1:0] flags, discharge;
        real elapsed;

        searches++;
        cycle_search = 1;
        cycle_slot = searches % SLOTS;

        for (int word_index = 0; word_index < WORDS; word_index++) begin
            flags[word_index] = word_match(word_index, key, kmask);
            discharge[word_index] = flags[word_index] === 1'b1;
            if (hazard_margin_mv <= 0.0 && may_race(word_index, key, kmask))
                flags[word_index] = 1'bx;
        end
        if ($isunknown(search_enable))
            flags = 'x;

        slot_flags[cycle_slot] = flags;
        slot_discharge[cycle_slot] = discharge;
        slot_precharged[cycle_slot] = 0;

        // times from CLK rising, since a hold violation can start a search late
        elapsed = $realtime - last_rise;
        fork
            deliver_flags(cycle_slot, clk_to_flag_ns - elapsed);
            step_ml(cycle_slot, searches, match_delay_ns - elapsed, vdd_v / 2.0);
            step_ml(cycle_slot, searches, match_delay_ns + t_ml_ns - elapsed, 0.0);
        join_none
    endtask

    function automatic bit too_close(input real change, input real window);
        return $realtime - change < window;
    endfunction

    task automatic warn(input string what);
        $warning("%s: %s at %0.3f ns", NAME, what, $realtime);
    endtask

    // time zero

    initial begin
        string path;

        if (!$value$plusargs({NAME, "_params=%s"}, path))
            $fatal(1, "%s: no parameter file, give +%s_params=PATH", NAME, NAME);
        read_params(path);
        apply_params();
        derive_figures();

        for (int word_index = 0; word_index < WORDS; word_index++) begin
            cell_x[word_index] = INITIAL_X;
            cell_y[word_index] = INITIAL_Y;
            ml_v[word_index] = vdd_v;
            ml_owner[word_index] = 0;
        end
        match_flags = 'x;

        if (hazard_margin_mv <= 0.0)
            warn($sformatf("hazard margin %0.1f mV, race-class flags are X", hazard_margin_mv));
    end

    // rising edge

    always @(posedge CLK) begin
        logic write_enable, search_enable;
        logic [3:0] address;
        logic [BITS-1:0] data, wmask, key, kmask;

        write_enable = WE;
        address = WADDR;
        data = WDATA;
        wmask = WMASK;
        search_enable = SE;
        key = KEY;
        kmask = KMASK;

        // set-up
        if (too_close(we_change, t_setup_ns)) begin
            warn("set-up violation on WE");
            write_enable = 1'bx;
        end
        if (write_enable !== 1'b0 && too_close(waddr_change, t_setup_ns)) begin
            warn("set-up violation on WADDR");
            address = 'x;
        end
        if (write_enable !== 1'b0 && too_close(wdata_change, t_setup_ns)) begin
            warn("set-up violation on WDATA");
            data = 'x;
        end
        if (write_enable !== 1'b0 && too_close(wmask_change, t_setup_ns)) begin
            warn("set-up violation on WMASK");
            wmask = 'x;
        end
        if (too_close(se_change, t_setup_ns)) begin
            warn("set-up violation on SE");
            search_enable = 1'bx;
        end
        if (search_enable !== 1'b0 && too_close(key_change, t_setup_ns)) begin
            warn("set-up violation on KEY");
            key = 'x;
        end
        if (search_enable !== 1'b0 && too_close(kmask_change, t_setup_ns)) begin
            warn("set-up violation on KMASK");
            kmask = 'x;
        end

        last_rise = $realtime;
        cycle_write = write_enable !== 1'b0;
        cycle_address = address;
        cycle_search = 0;

        // write
        write_word(write_enable, address, data, wmask);

        // search
        if (search_enable !== 1'b0) begin
            start_search(key, kmask, search_enable);
            search_energy_fj = search_energy(key, kmask);

            if (write_enable === 1'b1 && !$isunknown(address))
                slot_flags[cycle_slot][address] = 1'bx;

            if (too_close(last_fall, ml_recovery_ns)) begin
                warn("low phase shorter than ml_recovery, search flags X");
                slot_flags[cycle_slot] = 'x;
            end
        end else begin
            search_energy_fj = e_idle_fj;
        end
        energy_total_fj += search_energy_fj;
    end

    // encoder

    always @(match_flags)
        {encoded_hit, encoded_address} <= #(t_encode_ns) encode(match_flags);

    // falling edge

    always @(negedge CLK) begin
        last_fall = $realtime;
        if (cycle_search) begin
            if (too_close(last_rise, min_high_ns)) begin
                warn("high phase shorter than min_high, search flags X");
                slot_flags[cycle_slot] = 'x;
            end
            slot_precharged[cycle_slot] = 1;
        end
        fork
            recover_ml(searches);
        join_none
    end

    // hold

    always @(WE) begin
        we_change = $realtime;
        if (too_close(last_rise, t_hold_ns)) begin
            warn("hold violation on WE");
            spoil_words('1);
        end
    end

    always @(WADDR) begin
        waddr_change = $realtime;
        if (cycle_write && too_close(last_rise, t_hold_ns)) begin
            warn("hold violation on WADDR");
            spoil_words('1);
        end
    end

    // a late WDATA or WMASK spoils only the word being written
    task automatic spoil_written(input string pin);
        logic [WORDS-1:0] affected;

        warn($sformatf("hold violation on %s", pin));
        if ($isunknown(cycle_address)) begin
            spoil_words('1);
        end else begin
            affected = '0;
            affected[cycle_address] = 1'b1;
            spoil_words(affected);
        end
    endtask

    always @(WDATA) begin
        wdata_change = $realtime;
        if (cycle_write && too_close(last_rise, t_hold_ns))
            spoil_written("WDATA");
    end

    always @(WMASK) begin
        wmask_change = $realtime;
        if (cycle_write && too_close(last_rise, t_hold_ns))
            spoil_written("WMASK");
    end

    always @(SE) begin
        se_change = $realtime;
        if (too_close(last_rise, t_hold_ns)) begin
            warn("hold violation on SE, search flags X");
            if (!cycle_search)
                start_search('x, 'x, 1'bx);
            slot_flags[cycle_slot] = 'x;
        end
    end

    always @(KEY) begin
        key_change = $realtime;
        if (cycle_search && too_close(last_rise, t_hold_ns)) begin
            warn("hold violation on KEY, search flags X");
            slot_flags[cycle_slot] = 'x;
        end
    end

    always @(KMASK) begin
        kmask_change = $realtime;
        if (cycle_search && too_close(last_rise, t_hold_ns)) begin
            warn("hold violation on KMASK, search flags X");
            slot_flags[cycle_slot] = 'x;
        end
    end

endmodule
