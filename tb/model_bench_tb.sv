// Model bench: one sequence on the macro model, with the delays it shows
`timescale 1ns/1ps

module model_bench_tb #(
    parameter bit TERNARY = 0
);
    localparam real PRELOAD_PERIOD = 5.0;
    localparam real STEP = 0.001;
    localparam integer MAX_CYCLES = 256;

    reg CLK = 0;
    reg WE = 0;
    reg SE = 0;
    reg [3:0] WADDR = 0;
    reg [15:0] WDATA = 0;
    reg [15:0] KEY = 0;
    reg [15:0] WMASK = 0;
    reg [15:0] KMASK = 0;
    wire [15:0] MATCH;
    wire HIT;
    wire [3:0] ADDR;

    if (TERNARY) begin : model
        bulseg_ternary dut (.CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .WMASK(WMASK),
                            .SE(SE), .KEY(KEY), .KMASK(KMASK), .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR));
    end else begin : model
        bulseg dut (.CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .SE(SE), .KEY(KEY),
                    .MATCH(MATCH), .HIT(HIT), .ADDR(ADDR));
    end

    // the sequence, preloads first as writes at a relaxed clock
    integer cycles;
    reg is_write [0:MAX_CYCLES-1];
    reg is_search [0:MAX_CYCLES-1];
    reg [3:0] address [0:MAX_CYCLES-1];
    reg [15:0] value [0:MAX_CYCLES-1];
    reg [15:0] mask [0:MAX_CYCLES-1];
    real rise [0:MAX_CYCLES-1];
    real high [0:MAX_CYCLES-1];
    real period [0:MAX_CYCLES-1];
    integer first;
    reg loaded = 0;

    task automatic load(input string path);
        integer file;
        integer word;
        integer preloads;
        reg [8*16-1:0] op;
        reg [15:0] data;
        reg [15:0] bits;
        real rise_ns, high_ns, period_ns;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench_tb: cannot read %s", path);
        cycles = 0;
        preloads = 0;
        while ($fscanf(file, "%s", op) == 1) begin
            if (cycles == MAX_CYCLES)
                $fatal(1, "model_bench_tb: more than %0d cycles", MAX_CYCLES);
            if (op == "preload") begin
                if ($fscanf(file, "%d %h %h", word, data, bits) != 3)
                    $fatal(1, "model_bench_tb: bad preload line");
                rise_ns = 2.0 + PRELOAD_PERIOD * preloads;
                high_ns = 2.5;
                period_ns = PRELOAD_PERIOD;
                preloads = preloads + 1;
                op = "write";
            end else if ($fscanf(file, "%f %f %f %d %h %h", rise_ns, high_ns, period_ns, word, data, bits) != 6) begin
                $fatal(1, "model_bench_tb: bad cycle line %0d", cycles - preloads);
            end else begin
                rise_ns = rise_ns + PRELOAD_PERIOD * preloads;
            end
            is_write[cycles] = op == "write";
            is_search[cycles] = op == "search";
            if (op != "write" && op != "search" && op != "idle")
                $fatal(1, "model_bench_tb: unknown operation %0s", op);
            address[cycles] = word[3:0];
            value[cycles] = data;
            mask[cycles] = bits;
            rise[cycles] = rise_ns;
            high[cycles] = high_ns;
            period[cycles] = period_ns;
            cycles = cycles + 1;
        end
        $fclose(file);
        first = preloads;
        if (cycles == first)
            $fatal(1, "model_bench_tb: %s holds no cycle", path);
    endtask

    // pins: inputs just after the previous falling edge, then the clock
    initial begin : drive
        integer n;
        real ready;
        wait (loaded);
        for (n = 0; n < cycles; n = n + 1) begin
            ready = n == 0 ? rise[n] - 1.5 : rise[n] - period[n] + high[n] + 0.1;
            if (ready > $realtime)
                #(ready - $realtime);
            WE = is_write[n];
            SE = is_search[n];
            if (is_write[n]) begin
                WADDR = address[n];
                WDATA = value[n];
                WMASK = mask[n];
            end
            if (is_search[n]) begin
                KEY = value[n];
                KMASK = mask[n];
            end
            #(rise[n] - $realtime);
            CLK = 1;
            #(high[n]);
            CLK = 0;
        end
    end

    // ML and MATCH over each cycle of the sequence
    real match_delay = -1.0;
    real clk_to_flag = -1.0;
    real clk_to_addr = -1.0;
    real precharged [0:15];
    reg seen [0:15];
    reg [15:0] previous;
    reg [4:0] previous_encoded;
    reg known = 0;
    reg searched = 0;

    initial begin : watch
        integer n;
        integer w;
        string path;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "model_bench_tb: no +vectors file");
        load(path);
        loaded = 1;
        for (n = first; n < cycles; n = n + 1) begin
            #(rise[n] - $realtime);
            for (w = 0; w < 16; w = w + 1) begin
                precharged[w] = model.dut.core.ml_v[w];
                seen[w] = 0;
            end
            while ($realtime < rise[n] + period[n] - 0.05) begin
                #(STEP);
                for (w = 0; w < 16; w = w + 1) begin
                    if (is_search[n] && !seen[w] && model.dut.core.ml_v[w] <= precharged[w] / 2.0) begin
                        seen[w] = 1;
                        if ($realtime - rise[n] > match_delay)
                            match_delay = $realtime - rise[n];
                    end
                    if (known && MATCH[w] !== previous[w] && (MATCH[w] === 1'b0 || MATCH[w] === 1'b1)) begin
                        if ($realtime - rise[n] > clk_to_flag)
                            clk_to_flag = $realtime - rise[n];
                        previous[w] = MATCH[w];
                    end
                end
                if (known && {HIT, ADDR} !== previous_encoded && !$isunknown({HIT, ADDR})) begin
                    if ($realtime - rise[n] > clk_to_addr)
                        clk_to_addr = $realtime - rise[n];
                    previous_encoded = {HIT, ADDR};
                end
            end
            searched = searched || is_search[n];
            if (searched)
                $display("flags %0d %h", n - first, MATCH);
            if (is_search[n]) begin
                previous = MATCH;
                previous_encoded = {HIT, ADDR};
                // Icarus 13 returned 1 for $isunknown({MATCH, HIT, ADDR}) here with every bit
                // known, so MATCH and the encoder outputs are tested apart
                known = !$isunknown(MATCH) && !$isunknown({HIT, ADDR});
            end
        end
        if (match_delay < 0.0 || clk_to_flag < 0.0 || clk_to_addr < 0.0)
            $fatal(1, "model_bench_tb: the sequence showed no match, no flag change or no HIT and ADDR change");
        $display("match_delay_ns = %0.4f", match_delay);
        $display("clk_to_flag_ns = %0.4f", clk_to_flag);
        $display("clk_to_addr_ns = %0.4f", clk_to_addr);
        $display("min_high_ns = %0.4f", model.dut.core.min_high_ns);
        $display("min_low_ns = %0.4f", model.dut.core.ml_recovery_ns);
        $finish;
    end
endmodule
